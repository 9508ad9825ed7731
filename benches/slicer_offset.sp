* slicer_offset.sp   Input offset of the bench slicer behind eq_buf

* eq_bias gives the follower bias and the common mode, as in the macro
.include slicer.spice

vsupply vdd 0 {vdd}
iiref   0 iref 20u
riref   iref 0 20meg
xbias vdd 0 iref 0 0 0 0 0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias

* unused bias outputs loaded as in the macro
xiz3 iz3 iz3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz2 iz2 iz2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz1 iz1 iz1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz0 iz0 iz0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xcm1 icm1 icm1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xcm0 icm0 icm0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* ramp timing
.param tbit  = 25n
.param cycles = 64
.param span  = 0.08
.param first = 10n

* Differential ramp on n2 of +-40 mV, up over 64 clock cycles and down over the next 64.
* n2 is driven through the node's own impedance level (1/gmax = 2 kohm).
vramp ramp 0 dc {-span/2} pwl(0 {-span/2} {first} {-span/2} {first+cycles*tbit} {span/2}
+ {first+2*cycles*tbit} {-span/2})
einp spx vcmref ramp 0 -0.5
einn snx vcmref ramp 0 0.5
rinp spx n2p 2k
rinn snx n2n 2k
xbuf vdd 0 n2p n2n outp outn ibuf eq_buf
cwoutp outp 0 50f
cwoutn outn 0 50f

* clock through 50 ohm, falling 2.5 ns after each cycle starts
vclkd clkd 0 dc {vdd} pulse({vdd} 0 {first+2.5n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
rclk  clkd clk 50
xslicer vdd 0 outp outn clk decp decn slicer

.control
save v(outp) v(outn) v(decp) v(decn)
let tbit = 25n
let first = 10n
tran 50p 3.22u 0 0.5n
let vd = v(outp) - v(outn)
let dd = v(decp) - v(decn)

* first clock fall of each direction that decides the other way
meas tran tup when dd=0 rise=1 td=50n
meas tran tdown when dd=0 fall=1 td=1.62u

* The input is read 0.2 ns before the fall that flipped the decision and before the one ahead of
* it, so the trip point lies between them.
let kup = floor((tup - first - 2.5n) / tbit)
let kdown = floor((tdown - first - 2.5n) / tbit)
let tup1 = first + 2.5n + kup * tbit - 0.2n
let tup0 = tup1 - tbit
let tdown1 = first + 2.5n + kdown * tbit - 0.2n
let tdown0 = tdown1 - tbit
meas tran vup1 find vd at=$&tup1
meas tran vup0 find vd at=$&tup0
meas tran vdown1 find vd at=$&tdown1
meas tran vdown0 find vd at=$&tdown0

let vos_mv = 250 * (vup1 + vup0 + vdown1 + vdown0)
let hysteresis_mv = 500 * (vup1 + vup0 - vdown1 - vdown0)
print vos_mv hysteresis_mv
.endc
.end
