* core.sp   Boost of the core alone at codes 0 and 15, with bench biases, trimmed

* Bench biases copy the macro's bias block at tt with the same kit devices where
* a voltage is made (the vb0 diode, the vb1 to vb0 divider, the vcp diode), so
* they follow the corner, and with its currents at tt, 1.8 V, 27 C, mid trim
* (read from an operating point of the macro and scaled by the output ratio of
* its trim DAC, 1.5 reference units a unit).
.param iu   = 1.750u
.param iz   = 28.22u
.param iz2b = 31.67u
.param icm  = 10.14u
.param ivb  = 10.08u
.param ivcp = 5.00u
.param code = 0
* the trim: every cell current scales with it, as the trim DAC scales them
.param trim = 1
.param b0 = 'floor(code/1)-2*floor(code/2)'
.param b1 = 'floor(code/2)-2*floor(code/4)'
.param b2 = 'floor(code/4)-2*floor(code/8)'
.param b3 = 'floor(code/8)-2*floor(code/16)'

* supply
vsupply vddsrc 0 dc {vdd}
rsupply vddsrc vdd 0.2
cdecap  vdd 0 100p

* triode gate biases and the common-mode reference
ivb  vdd vb1 {ivb}
xr1  vcm vb1 0 sky130_fd_pr__res_high_po_0p35 L=12.95 mult=1 m=1
xr2  vb0 vcm 0 sky130_fd_pr__res_high_po_0p35 L=12.95 mult=1 m=1
xm15 vb0 vb0 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
cvb1 vb1 0 2p
cvb0 vb0 0 2p

* PMOS cascode bias
xm13 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=1 m=1
ivcp vcp 0 {ivcp}

* cell currents, drawn from the iz pins; the groups of G_1b follow the code
iz2a iz2a 0 {trim * iz}
iz1a iz1a 0 {trim * iz}
iz2b iz2b 0 {trim * iz2b}
ig0  izg0 0 {trim * iu}
ig1  izg1 0 {trim * iu * (1 - b0)}
ig2  izg2 0 {trim * 2 * iu * (1 - b1)}
ig3  izg3 0 {trim * 4 * iu * (1 - b2)}
ig4  izg4 0 {trim * 8 * iu * (1 - b3)}
icm1 vdd icm1 {icm}
icm2 vdd icm2 {icm}

xcore vdd 0 inp inn n1p n1n n2p n2n n1p n1n n2p n2n vb1 vb0 vcm vcp
+ iz2a iz1a iz2b izg4 izg3 izg2 izg1 izg0 icm1 icm2 eq_biquad

* the buffer's input as the load of n2
cl2p n2p 0 30f
cl2n n2n 0 30f

* differential source, 50 ohm per side, into the application's input network
vsrcp sp 0 dc 0 ac 0.5
vsrcn sn 0 dc 0 ac 0.5 180
rsrcp sp srcp 50
rsrcn sn srcn 50
ccplp srcp inp 100p
ccpln srcn inn 100p
rbiasp inp vcm 200k
rbiasn inn vcm 200k

.control
save v(inp) v(inn) v(n2p) v(n2n)

* The tester's trim, with the bench currents in place of the trim DAC: at code
* 0 the currents scale until the -90 deg point of n2 sits at 30 MHz. gm follows
* Iz, so two steps of f0 against the current leave well under 1 % of error. A
* trimmed part never runs at mid trim at ss or ff, so the boost rows read the
* trimmed core. trim_k is the scale, against 0.69 to 1.29 for the trim DAC.
set ktext = 1
alterparam code = 0
repeat 2
  alterparam trim = $ktext
  reset
  ac dec 20 1k 100meg
  let phase = 180 / pi * cph((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
  meas ac f0t when phase = -90 fall = 1
  let knew = $ktext * 30e6 / f0t
  set ktext = "$&knew"
  destroy all
end

* code 0
alterparam code = 0
alterparam trim = $ktext
reset
ac dec 10 1k 100meg
let gain = mag((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
meas ac glow find gain at = 1k
meas ac g20 find gain at = 20meg
let b0 = 20 * log10(g20 / glow)
set boost0 = "$&b0"

* pole frequency and Q as the tester sees them: the -90 deg point of n2 at
* code 0, and Q from the slope of the phase there
let phase = 180 / pi * cph((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
meas ac f0 when phase = -90 fall = 1
let fa = f0 * 0.99
let fb = f0 * 1.01
meas ac pa find phase at = $&fa
meas ac pb find phase at = $&fb
let f0_mhz = f0 / 1e6
let q = -f0 * (pb - pa) * pi / 180 / (fb - fa) / 2
set f0_text = "$&f0_mhz"
set q_text = "$&q"
destroy all

* code 15
alterparam code = 15
alterparam trim = $ktext
reset
ac dec 10 1k 100meg
let gain = mag((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
meas ac glow find gain at = 1k
meas ac g20 find gain at = 20meg
let boost15_db = 20 * log10(g20 / glow)
let boost0_db = $boost0
let span_db = boost15_db - boost0_db
let f0_mhz = $f0_text
let q = $q_text
let trim_k = $ktext
print boost0_db boost15_db span_db f0_mhz q trim_k
.endc
.end
