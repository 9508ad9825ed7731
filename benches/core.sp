* core.sp   Boost of the core alone at codes 0 and 15, mid trim

* The core is fed by the macro's bias block and DAC as schematics, and loaded by
* the buffer, with its CMFB correction outputs joined to n1 and n2 as in boost_eq.
.include ../spice/eq_biquad.spice
.include tb_env.spice

xbias vdd 0 iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xcore vdd 0 inp inn n1p n1n n2p n2n n1p n1n n2p n2n vb1 vb0 vcmref vcp
+ iz0 iz1 iz2 izg4 izg3 izg2 izg1 izg0 icm0 icm1 eq_biquad
xdac  vdd 0 iz3 izg4 izg3 izg2 izg1 izg0 boost3 boost2 boost1 boost0 eq_dac
xbuf  vdd 0 n2p n2n outp outn ibuf eq_buf

* fixture wiring
cwg4   izg4   0 20f
cwg3   izg3   0 20f
cwg2   izg2   0 20f
cwg1   izg1   0 20f
cwg0   izg0   0 20f
cwoutp outp   0 50f
cwoutn outn   0 50f

* differential source, 50 ohm per side, slicer held in reset
vsrcp sp 0 dc 0 ac 0.5
vsrcn sn 0 dc 0 ac 0.5 180
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}

.control
save v(inp) v(inn) v(n2p) v(n2n)

* code 0
alterparam code = 0
reset
ac dec 10 1k 100meg
let gain = mag((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
meas ac glow find gain at = 1k
meas ac g20 find gain at = 20meg
let b0 = 20 * log10(g20 / glow)
set boost0 = "$&b0"
destroy all

* code 15
alterparam code = 15
reset
ac dec 10 1k 100meg
let gain = mag((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
meas ac glow find gain at = 1k
meas ac g20 find gain at = 20meg
let boost15_db = 20 * log10(g20 / glow)
let boost0_db = $boost0
let span_db = boost15_db - boost0_db
print boost0_db boost15_db span_db
.endc
.end
