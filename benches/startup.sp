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

let settle = 0
let cm_error = 0
let bad = 0
let supply = @vsupply[dc]
let idd_codes = vector(4)
let gain_codes = vector(4)

* supply current at mid trim and code 0, from the operating point
alterparam trimcode = 16
alterparam code = 0
reset
op
let idd_ma = -i(vsupply) * 1000
print idd_ma
destroy all

* A trimmed part runs anywhere in the trim range, so both ends are powered up.
foreach trimming 0 31
  alterparam trimcode = $trimming
  alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
  alter @vb3[pwl] = [ 0 0 1 0 ]
  alter @vb2[pwl] = [ 0 0 1 0 ]
  alter @vb1[pwl] = [ 0 0 1 0 ]
  alter @vb0[pwl] = [ 0 0 1 0 ]

  * static supply current and 1 MHz gain of codes 0, 7, 8 and 15
  let j = 0
  foreach boost 0 7 8 15
    alterparam code = $boost
    reset
    op
    let idd_codes[j] = -i(vsupply)
    ac lin 1 1meg 1meg
    let gain_codes[j] = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
    destroy all
    let j = j + 1
  end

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

  * Each segment is judged against its own end: the common mode of n1 and n2
  * within 10 mV and the supply current within 5 % of their levels over the
  * segment's last 0.5 us. The end levels are then held against the static
  * point of the code (supply and gain within 5 %) and against vcm.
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
  let k = 0
  while k < 7
    let t0 = starts[k]
    let t1 = t0 + 4u
    if k = 0
      let t1 = 10u
    end
    let tm = t1 - 0.5u
    let tg = t1 - 1u
    meas tran idd_end avg idd from=$&tm to=$&t1
    meas tran cm1_end avg cm1 from=$&tm to=$&t1
    meas tran cm2_end avg cm2 from=$&tm to=$&t1
    meas tran out_pp pp outd from=$&tg to=$&t1
    meas tran pin_pp pp pind from=$&tg to=$&t1
    let c = codes[k]
    let j = (c eq 7) + 2 * (c eq 8) + 3 * (c eq 15)
    let idd_static = idd_codes[j]
    let gain_static = gain_codes[j]
    let gain_end = out_pp / pin_pp
    if abs(idd_end / idd_static - 1) > 0.05
      let bad = 1
    end
    if abs(gain_end / gain_static - 1) > 0.05
      let bad = 1
    end
    let inside = (time ge t0) and (time lt t1)
    let off = (abs(cm1 - cm1_end) gt 0.01) or (abs(cm2 - cm2_end) gt 0.01) or (abs(idd / idd_end - 1) gt 0.05)
    let late = vecmax(inside * off * (time - t0))
    if late > settle
      let settle = late
    end
    * still outside its window in the averaging window: not settled
    if late > tm - t0
      let bad = 1
    end
    let error_mv = 1000 * abs(cm1_end)
    if abs(cm2_end) > abs(cm1_end)
      let error_mv = 1000 * abs(cm2_end)
    end
    if error_mv > cm_error
      let cm_error = error_mv
    end
    echo "trim $trimming segment $&k code $&c: idd $&idd_end A (static $&idd_static A), gain $&gain_end (static $&gain_static), common mode $&cm1_end V and $&cm2_end V from vcm, settled after $&late s"
    let k = k + 1
  end
  destroy all
end

* a segment that ends away from its static state, or still settling at its end,
* counts as never settled
if bad > 0
  let settle = 34u
end
let settle_us = settle * 1e6
let cm_err_mv = cm_error
print settle_us cm_err_mv
.endc
.end
