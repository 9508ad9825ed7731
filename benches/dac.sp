* dac.sp   Zero position K_z from the cells' transconductances, both trim ends

.include cell_env.spice

* the tunable cell and the loop cell G_2a at the same bias, outputs held at vcm
xgt vdd 0 inp inn otp otn vb1 vb0 izg4 izg3 izg2 izg1 izg0 vcp eq_gmt
xga vdd 0 inp inn oap oan vb1 vb0 iz0 vcp eq_gm
votp otp vcmo 0
votn otn vcmo 0
voap oap vcmo 0
voan oan vcmo 0

* K_z^2 = gm4 / gmax is the DC gain of the biquad, so K_z is read from the two
* difference transconductances at 1 kHz, with the code applied to the DAC.
.control
save i(votp) i(votn) i(voap) i(voan)
foreach level 0 1
  foreach boost 0 15
    alterparam trimlevel = $level
    alterparam code = $boost
    reset
    alter vd acmag = 1
    ac lin 1 1k 1k
    let gm4 = mag(i(votp) - i(votn))
    let gmax = mag(i(voap) - i(voan))
    let kz = sqrt(gm4 / gmax)
    let gm4_us = gm4 * 1e6
    let gmax_us = gmax * 1e6
    echo "trim level $level, code $boost: gm4 $&gm4_us uS, gmax $&gmax_us uS"
    echo "kz$boost = $&kz"
    destroy all
  end
end
.endc
.end
