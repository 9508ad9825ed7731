* alpha.sp   Common-mode residue of each transconductor, outputs at vcm

.include cell_env.spice

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------
xga vdd 0 inp inn oap oan vb1 vb0 iz0 vcp eq_gm
xgs vdd 0 inp inn osp osn vb1 vb0 iz1 vcp eq_gms
xgb vdd 0 inp inn obp obn vb1 vb0 iz2 vcp eq_gmb
xgt vdd 0 inp inn otp otn vb1 vb0 izg4 izg3 izg2 izg1 izg0 vcp eq_gmt
voap oap vcmo 0
voan oan vcmo 0
vosp osp vcmo 0
vosn osn vcmo 0
vobp obp vcmo 0
vobn obn vcmo 0
votp otp vcmo 0
votn otn vcmo 0

.control
save i(voap) i(voan) i(vosp) i(vosn) i(vobp) i(vobn) i(votp) i(votn)
+ v(xga.cmg) v(xga.servop) v(xga.servon) v(xgs.cmg) v(xgs.servop) v(xgs.servon)
+ v(xgb.cmg) v(xgb.servop) v(xgb.servon) v(xgt.cmg0) v(xgt.servop0) v(xgt.servon0)
+ v(xgt.cmg4) v(xgt.servop4) v(xgt.servon4)

* designed residues: +1/8 in eq_gm (G_2a) and eq_gmb (G_2b), -1/8 in eq_gms, 0 in eq_gmt
let design = vector(4)
let design[0] = 0.125
let design[1] = -0.125
let design[2] = 0.125
let design[3] = 0

foreach level 0 1
  foreach boost 0 15
    alterparam trimlevel = $level
    alterparam code = $boost
    reset
    alter vd acmag = 1
    alter vc acmag = 0
    ac dec 10 1k 100meg
    set dplot = $curplot
    alter vd acmag = 0
    alter vc acmag = 1
    ac dec 10 1k 100meg
    set cplot = $curplot
    let index = 0
    foreach cell a s b t
      * alpha = -(common-mode current over vc) / (difference current over vd)
      let gd = {$dplot}.i(vo{$cell}p) - {$dplot}.i(vo{$cell}n)
      let gc = (i(vo{$cell}p) + i(vo{$cell}n)) / 2
      let al = -gc / gd
      let alr = real(al)
      let ali = imag(al)
      let gdm = mag(gd)
      let gdp = 180 / pi * cph(gd)
      meas ac a_dc find alr at = 1k
      meas ac a_re30 find alr at = 30meg
      meas ac a_im30 find ali at = 30meg
      meas ac gm_dc find gdm at = 1k
      meas ac excess_deg find gdp at = 30meg
      let target = {$cplot}.design[index]
      let alpha_err = a_dc - target
      print alpha_err
      let alpha_err = a_re30 - target
      print alpha_err
      let gm_us = gm_dc * 1e6
      echo "trim $level code $boost cell $cell: alpha $&a_dc at 1 kHz, $&a_re30 + j $&a_im30 at 30 MHz, gm $&gm_us uS, $&excess_deg deg at 30 MHz"
      let index = index + 1
    end

    * Mirror pole from the lag of cmg behind the servo nodes (common mode) at
    * 30 MHz. eq_gmt is read on group 4 at code 0 and group 0 at code 15.
    let lag = 180 / pi * cph(-v(xga.cmg) / (v(xga.servop) + v(xga.servon)))
    meas ac lag30 find lag at = 30meg
    meas ac lag1 find lag at = 1k
    let mirror_pole_mhz = 30 / tan(pi / 180 * (lag1 - lag30))
    echo "trim $level code $boost xga: cmg lags the servo nodes by $&lag30 deg at 30 MHz"
    print mirror_pole_mhz
    let lag = 180 / pi * cph(-v(xgs.cmg) / (v(xgs.servop) + v(xgs.servon)))
    meas ac lag30 find lag at = 30meg
    meas ac lag1 find lag at = 1k
    let mirror_pole_mhz = 30 / tan(pi / 180 * (lag1 - lag30))
    echo "trim $level code $boost xgs: cmg lags the servo nodes by $&lag30 deg at 30 MHz"
    print mirror_pole_mhz
    let lag = 180 / pi * cph(-v(xgb.cmg) / (v(xgb.servop) + v(xgb.servon)))
    meas ac lag30 find lag at = 30meg
    meas ac lag1 find lag at = 1k
    let mirror_pole_mhz = 30 / tan(pi / 180 * (lag1 - lag30))
    echo "trim $level code $boost xgb: cmg lags the servo nodes by $&lag30 deg at 30 MHz"
    print mirror_pole_mhz
    if $boost = 0
      let lag = 180 / pi * cph(-v(xgt.cmg4) / (v(xgt.servop4) + v(xgt.servon4)))
      meas ac lag30 find lag at = 30meg
      meas ac lag1 find lag at = 1k
      let mirror_pole_mhz = 30 / tan(pi / 180 * (lag1 - lag30))
      echo "trim $level code $boost xgt: cmg4 lags the servo nodes by $&lag30 deg at 30 MHz"
      print mirror_pole_mhz
    else
      let lag = 180 / pi * cph(-v(xgt.cmg0) / (v(xgt.servop0) + v(xgt.servon0)))
      meas ac lag30 find lag at = 30meg
      meas ac lag1 find lag at = 1k
      let mirror_pole_mhz = 30 / tan(pi / 180 * (lag1 - lag30))
      echo "trim $level code $boost xgt: cmg0 lags the servo nodes by $&lag30 deg at 30 MHz"
      print mirror_pole_mhz
    end
    destroy all
  end
end
.endc
.end
