* startup.sp   Supply ramp and live boost code steps

.include macro_tb.spice

* 1 MHz tone, 20 mV peak per side, through the input network
vsrcp sp 0 dc 0 ac 0.5 sin(0 0.02 1meg 0 0 0)
vsrcn sn 0 dc 0 ac 0.5 180 sin(0 0.02 1meg 0 0 180)
rsrcp sp srcp 50
rsrcn sn srcn 50

vclk clk 0 {vdd}

.param code = 0

* The input coupling charges from 0 V after the ramp. At 10 kohm it settles within about 5 us and
* its charge current loads the vcm pin hard. The 20 us coupling of the eye bench would hold the
* input common mode off for about 100 us, which is the application network's own time.
.param rbias = 10k

.control
save v(xmacro.n1p) v(xmacro.n1n) v(xmacro.n2p) v(xmacro.n2n)
+ v(xmacro.vcmref) v(outp) v(outn) v(inp) v(inn) i(vsupply) v(vddsrc)

* static operating point and 1 MHz gain of each code (plots op1..op4, ac1..ac4)
foreach boost 0 7 8 15
  alterparam code = $boost
  reset
  op
  let idd_static = -i(vsupply)
  ac lin 1 1meg 1meg
  let gain_static = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
end
let supply = op1.v(vddsrc)

* ramp, then codes 0, 15, 0, 7, 8, 7, 0 with 4 us each after 10 us
alterparam code = 0
reset
alter @vsupply[pwl] = [ 0 0 1u $&supply 34u $&supply ]
alter @vb3[pwl] = [ 0 0 10u 0 10.001u $&supply 14u $&supply 14.001u 0 22u 0 22.001u $&supply 26u $&supply 26.001u 0 ]
alter @vb2[pwl] = [ 0 0 10u 0 10.001u $&supply 14u $&supply 14.001u 0 18u 0 18.001u $&supply 22u $&supply 22.001u 0 26u 0 26.001u $&supply 30u $&supply 30.001u 0 ]
alter @vb1[pwl] = [ 0 0 10u 0 10.001u $&supply 14u $&supply 14.001u 0 18u 0 18.001u $&supply 22u $&supply 22.001u 0 26u 0 26.001u $&supply 30u $&supply 30.001u 0 ]
alter @vb0[pwl] = [ 0 0 10u 0 10.001u $&supply 14u $&supply 14.001u 0 18u 0 18.001u $&supply 22u $&supply 22.001u 0 26u 0 26.001u $&supply 30u $&supply 30.001u 0 ]
tran 2n 34u 0 5n

let idd = -i(vsupply)
let outd = v(outp) - v(outn)
let pind = v(inp) - v(inn)
let cm1 = (v(xmacro.n1p) + v(xmacro.n1n)) / 2 - v(xmacro.vcmref)
let cm2 = (v(xmacro.n2p) + v(xmacro.n2n)) / 2 - v(xmacro.vcmref)
let off_cm = (abs(cm1) gt 0.02) or (abs(cm2) gt 0.02)

* each segment end against the static idd and gain of its code
let starts = vector(7)
let codes = vector(7)
let starts[0] = 0
let codes[0] = 0
let starts[1] = 10u
let codes[1] = 15
let starts[2] = 14u
let codes[2] = 0
let starts[3] = 18u
let codes[3] = 7
let starts[4] = 22u
let codes[4] = 8
let starts[5] = 26u
let codes[5] = 7
let starts[6] = 30u
let codes[6] = 0
let bad = 0
let settle = 0
let k = 0
while k < 7
  let t0 = starts[k]
  let t1 = t0 + 4u
  if k = 0
    let t1 = 10u
  end
  let tm = t1 - 1u
  meas tran idd_end avg idd from=$&tm to=$&t1
  meas tran out_pp pp outd from=$&tm to=$&t1
  meas tran pin_pp pp pind from=$&tm to=$&t1
  let c = codes[k]
  let idd_static = op1.idd_static
  let gain_static = ac1.gain_static
  if c = 7
    let idd_static = op2.idd_static
    let gain_static = ac2.gain_static
  end
  if c = 8
    let idd_static = op3.idd_static
    let gain_static = ac3.gain_static
  end
  if c = 15
    let idd_static = op4.idd_static
    let gain_static = ac4.gain_static
  end
  let gain_end = out_pp / pin_pp
  if abs(idd_end / idd_static - 1) > 0.05
    let bad = 1
  end
  if abs(gain_end / gain_static - 1) > 0.05
    let bad = 1
  end
  let inside = (time ge t0) and (time lt t1)
  let off_idd = abs(idd / idd_end - 1) gt 0.05
  let late = vecmax(inside * (off_cm or off_idd) * (time - t0))
  if late > settle
    let settle = late
  end
  * still outside the window in the segment's last 10 ns: not settled, since
  * the segment's length (10 us at power-up) would otherwise cap the figure
  if late > t1 - t0 - 10n
    let bad = 1
  end
  echo "segment $&k code $&c: idd $&idd_end A, static $&idd_static A, gain $&gain_end, static $&gain_static, settles in $&late s"
  let k = k + 1
end

* a segment that ends away from its static state, or still settling at its end,
* counts as never settled
if bad > 0
  let settle = 34u
end
let settle_us = settle * 1e6
let idd_ma = idd_end * 1000
print settle_us idd_ma
.endc
.end
