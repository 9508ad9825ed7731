* buffer_phase.sp   Phase of eq_buf at 30 MHz with the slicer load, both trim ends

* eq_bias gives the follower bias and the common mode, as in the macro
.include slicer.spice

vsupply vdd 0 {vdd}
iiref   0 iref 20u
riref   iref 0 20meg
* all five trim pins at one level, so trim 0 or 31
.param trimlevel = 0
vtrim trimd 0 {vdd*trimlevel}
rtrim trimd trim 1k
xbias vdd 0 iref trim trim trim trim trim vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias

* n2 is driven through the node's own impedance level (1/gmax = 2 kohm)
vinp sp 0 dc 0 ac 0.5
vinn sn 0 dc 0 ac 0.5 180
einp spx vcmref sp 0 1
einn snx vcmref sn 0 1
rinp spx n2p 2k
rinn snx n2n 2k
xbuf vdd 0 n2p n2n outp outn ibuf eq_buf
cwoutp outp 0 50f
cwoutn outn 0 50f

* the slicer in its evaluate phase, where its input capacitance is largest
xslicer vdd 0 outp outn 0 decp decn slicer

* the unused trim and bias outputs of eq_bias see the cells' PMOS diodes in the macro
xiz3 iz3 iz3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz2 iz2 iz2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz1 iz1 iz1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz0 iz0 iz0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xcm1 icm1 icm1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xcm0 icm0 icm0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

.control
save v(n2p) v(n2n) v(outp) v(outn)
foreach level 0 1
  alterparam trimlevel = $level
  reset
  ac lin 1 30meg 30meg
  let through = (v(outp) - v(outn)) / (v(n2n) - v(n2p))
  let buffer_phase_deg = 180 / pi * ph(through)
  let buffer_gain = mag(through)
  let trim_code = 31 * $level
  print trim_code buffer_phase_deg buffer_gain
  destroy all
end
.endc
.end
