* startup.sp   Supply ramp and live boost code steps

.include macro_tb.spice

* 1 MHz tone, 20 mV peak per side, through the input network
vsrcp sp 0 dc 0 sin(0 0.02 1meg 0 0 0)
vsrcn sn 0 dc 0 sin(0 0.02 1meg 0 0 180)
rsrcp sp srcp 50
rsrcn sn srcn 50

vclk clk 0 {vdd}

.param code = 0

.control
save v(xmacro.xcore.n1p) v(xmacro.xcore.n1n) v(xmacro.n2p) v(xmacro.n2n)
+ v(xmacro.vcmref) v(outp) v(outn) v(inp) v(inn) i(vsupply)

* static operating point and 1 MHz gain of each code (plots op1..op4, ac1..ac4)
foreach boost 0 7 8 15
  alterparam code = $boost
  reset
  op
  let idd_static = -i(vsupply)
  ac lin 1 1meg 1meg
  let gain_static = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
end

* ramp, then codes 0, 7, 8, 7, 15, 0
alterparam code = 0
reset
alter @vsupply[pwl] = [ 0 0 1u {vdd} 30u {vdd} ]
alter @vb3[pwl] = [ 0 0 14u 0 14.001u {vdd} 18u {vdd} 18.001u 0 22u 0 22.001u {vdd} 26u {vdd} 26.001u 0 ]
alter @vb2[pwl] = [ 0 0 10u 0 10.001u {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd} 26u {vdd} 26.001u 0 ]
alter @vb1[pwl] = [ 0 0 10u 0 10.001u {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd} 26u {vdd} 26.001u 0 ]
alter @vb0[pwl] = [ 0 0 10u 0 10.001u {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd} 26u {vdd} 26.001u 0 ]
tran 2n 30u 0 5n

let idd = -i(vsupply)
let cm1 = (v(xmacro.xcore.n1p) + v(xmacro.xcore.n1n)) / 2 - v(xmacro.vcmref)
let cm2 = (v(xmacro.n2p) + v(xmacro.n2n)) / 2 - v(xmacro.vcmref)
let off_cm = (abs(cm1) gt 0.02) or (abs(cm2) gt 0.02)

* segment ends: idd and gain against the static values
let bad = 0
let settle = 0
let starts = vector(6)
let starts[0] = 0
let starts[1] = 10u
let starts[2] = 14u
let starts[3] = 18u
let starts[4] = 22u
let starts[5] = 26u
let codes = vector(6)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 7
let codes[4] = 15
let codes[5] = 0
let k = 0
while k < 6
  let t0 = starts[k]
  let t1 = t0 + 4u
  if k = 0
    let t1 = 10u
  end
  let tm = t1 - 1u
  meas tran idd_end avg idd from=$&tm to=$&t1
  meas tran out_pp pp par('v(outp) - v(outn)') from=$&tm to=$&t1
  meas tran pin_pp pp par('v(inp) - v(inn)') from=$&tm to=$&t1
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
  echo "segment $&k code $&c: idd $&idd_end static $&idd_static, gain $&gain_end static $&gain_static, settles in $&late s"
  let k = k + 1
end

if bad > 0
  let settle = 30u
end
let settle_us = settle * 1e6
let idd_ma = idd_end * 1000
print settle_us idd_ma
.endc
.end
