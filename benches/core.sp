* core.sp   Boost of the core alone at codes 0 and 15, trimmed

* The core is biased by the macro's own bias block and boost DAC (schematics),
* so that its bias voltages and currents follow the corner as in the macro.

* ---------------------------------------------------------------------------
* Supply, reference and codes
* ---------------------------------------------------------------------------
vsupply vddsrc 0 dc {vdd}
rsupply vddsrc vdd 0.2
cdecap  vdd 0 100p
iiref   0 iref 20u
riref   iref 0 20meg

.param trimcode = 16
.param code     = 0
.param trm0 = 'floor(trimcode/1)-2*floor(trimcode/2)'
.param trm1 = 'floor(trimcode/2)-2*floor(trimcode/4)'
.param trm2 = 'floor(trimcode/4)-2*floor(trimcode/8)'
.param trm3 = 'floor(trimcode/8)-2*floor(trimcode/16)'
.param trm4 = 'floor(trimcode/16)-2*floor(trimcode/32)'
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
vt4 trim4 0 {vdd*trm4}
vt3 trim3 0 {vdd*trm3}
vt2 trim2 0 {vdd*trm2}
vt1 trim1 0 {vdd*trm1}
vt0 trim0 0 {vdd*trm0}
vb3 boost3 0 {vdd*bit3}
vb2 boost2 0 {vdd*bit2}
vb1 boost1 0 {vdd*bit1}
vb0 boost0 0 {vdd*bit0}

* ---------------------------------------------------------------------------
* Core with its bias block and DAC
* ---------------------------------------------------------------------------
xbias vdd 0 iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xdac  vdd 0 iz3 izg4 izg3 izg2 izg1 izg0 boost3 boost2 boost1 boost0 eq_dac
xcore vdd 0 inp inn n1p n1n n2p n2n n1p n1n n2p n2n vb1 vb0 vcmref vcp
+ iz0 iz1 iz2 izg4 izg3 izg2 izg1 izg0 icm0 icm1 eq_biquad

* the buffer's input (block run of eq_buf) and its bias mirror as the loads
cl2p n2p 0 10f
cl2n n2n 0 10f
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 mult=2 m=2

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

* The tester's trim on the core: at code 0 the trim code is bisected for -90 deg
* of n2 against the pins at 30 MHz (the phase rises with the code), and the
* nearer of the two codes around the crossing is kept.
alterparam code = 0
let low = -1
let high = 32
let phase_low = -180
let phase_high = 0
while high - low > 1
  let mid = floor((low + high) / 2)
  alterparam trimcode = $&mid
  reset
  ac lin 1 30meg 30meg
  let ph30 = 180 / pi * cph((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
  let phase_mid = ph30
  echo "trim code $&mid: phase $&phase_mid deg at 30 MHz"
  if phase_mid <= -90
    let low = mid
    let phase_low = phase_mid
  else
    let high = mid
    let phase_high = phase_mid
  end
  destroy all
end
let trim_code = low
if high < 32
  if abs(phase_high + 90) < abs(phase_low + 90)
    let trim_code = high
  end
end
if trim_code < 0
  let trim_code = 0
end
alterparam trimcode = $&trim_code

* boost at 20 MHz over 1 kHz, codes 0 and 15
alterparam code = 0
reset
ac lin 3 1k 20meg
let gain = mag((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
let rise = 20 * log10(gain[2] / gain[0])
set boost0_text = "$&rise"
destroy all
alterparam code = 15
reset
ac lin 3 1k 20meg
let gain = mag((v(n2n) - v(n2p)) / (v(inp) - v(inn)))
let boost15_db = 20 * log10(gain[2] / gain[0])
let boost0_db = $boost0_text
let span_db = boost15_db - boost0_db
print trim_code boost0_db boost15_db span_db
.endc
.end
