* cmfb.sp   Common-mode loop gain of n1 and n2 by double injection

* The core is wired here as in eq_biquad and boost_eq, with the correction
* outputs of each CMFB brought out through the injection sources.
.include ../spice/eq_biquad.spice
.include tb_env.spice

xbias vdd 0 iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xint  vdd 0 inp inn n1p n1n n2p n2n vb1 vb0 vcp iz0 iz1 iz2 iz3
+ boost3 boost2 boost1 boost0 eq_integrators
xcm1  vdd 0 n1p n1n c1p c1n vcmref icm0 eq_cmfb
xcm2  vdd 0 n2p n2n c2p c2n vcmref icm1 eq_cmfb
xbuf  vdd 0 n2p n2n outp outn ibuf eq_buf
cwvcm  vcmref 0 40f
cwoutp outp   0 50f
cwoutn outn   0 50f
cwibuf ibuf   0 20f

* break at each correction output, common mode on both sides
vi1p c1p n1p dc 0 ac 0
vi1n c1n n1n dc 0 ac 0
ii1p 0 c1p dc 0 ac 0
ii1n 0 c1n dc 0 ac 0
vi2p c2p n2p dc 0 ac 0
vi2n c2n n2n dc 0 ac 0
ii2p 0 c2p dc 0 ac 0
ii2n 0 c2n dc 0 ac 0

* quiet input, slicer in reset
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}

.control
save v(c1p) v(n1p) i(vi1p) v(c2p) v(n2p) i(vi2p)
foreach boost 0 15
  alterparam code = $boost
  reset

  * n1 loop: voltage, then current injection
  alter vi1p acmag = 1
  alter vi1n acmag = 1
  ac dec 20 10k 1g
  let tv = -v(c1p) / v(n1p)
  set vplot = $curplot
  alter vi1p acmag = 0
  alter vi1n acmag = 0
  alter ii1p acmag = 1
  alter ii1n acmag = 1
  ac dec 20 10k 1g
  let ti = -(i(vi1p) - 1) / i(vi1p)
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac pm1 find loop_deg when loop_mag = 1 fall = 1
  meas ac fc1 when loop_mag = 1 fall = 1
  let pm_deg = 180 + pm1 - 360 * floor((pm1 + 180) / 360)
  print pm_deg
  echo "n1 loop at code $boost: crossover $&fc1 Hz"
  alter ii1p acmag = 0
  alter ii1n acmag = 0

  * n2 loop
  alter vi2p acmag = 1
  alter vi2n acmag = 1
  ac dec 20 10k 1g
  let tv = -v(c2p) / v(n2p)
  set vplot = $curplot
  alter vi2p acmag = 0
  alter vi2n acmag = 0
  alter ii2p acmag = 1
  alter ii2n acmag = 1
  ac dec 20 10k 1g
  let ti = -(i(vi2p) - 1) / i(vi2p)
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac pm2 find loop_deg when loop_mag = 1 fall = 1
  meas ac fc2 when loop_mag = 1 fall = 1
  let pm_deg = 180 + pm2 - 360 * floor((pm2 + 180) / 360)
  print pm_deg
  echo "n2 loop at code $boost: crossover $&fc2 Hz"
  destroy all
end
.endc
.end
