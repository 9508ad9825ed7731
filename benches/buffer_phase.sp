* buffer_phase.sp   Phase, input load and current of eq_buf, both trim ends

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
* supply and bias current of the buffer through zero-volt sources
vbuffer vdd vddbuf 0
vbias   ibuf ibufin 0
xbuf vddbuf 0 n2p n2n outp outn ibufin eq_buf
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
save v(n2p) v(n2n) v(outp) v(outn) v(spx) v(snx) i(vbuffer) i(vbias)
foreach level 0 1
  alterparam trimlevel = $level
  reset
  op
  let buffer_idd_ua = 1e6 * i(vbuffer)
  let buffer_bias_ua = 1e6 * i(vbias)
  let out_cm_mv = 1000 * (v(outp) + v(outn)) / 2
  print buffer_idd_ua buffer_bias_ua out_cm_mv
  destroy all

  ac lin 1 30meg 30meg
  let through = (v(outp) - v(outn)) / (v(n2n) - v(n2p))
  let buffer_phase_deg = 180 / pi * ph(through)
  let buffer_gain = mag(through)
  let trim_code = 31 * $level
  print trim_code buffer_phase_deg buffer_gain

  * input admittance of each side, the buffer's load on n2
  let input_p = (v(spx) - v(n2p)) / (2000 * v(n2p))
  let input_n = (v(snx) - v(n2n)) / (2000 * v(n2n))
  let input_p_ff = 1e15 * imag(input_p) / (2 * pi * 30e6)
  let input_n_ff = 1e15 * imag(input_n) / (2 * pi * 30e6)
  let input_p_us = 1e6 * real(input_p)
  let input_n_us = 1e6 * real(input_n)
  print input_p_ff input_n_ff input_p_us input_n_us
  destroy all
end
.endc
.end
