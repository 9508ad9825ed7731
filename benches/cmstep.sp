* cmstep.sp   Common-mode step of 300 mV at the source, both trim ends

.include macro_tb.spice

* The same step on both sides, 1 ns edges, up at 1 us and down at 6 us,
* through the application's coupling (100 pF and 200 kohm per pin)
vsrcp sp 0 dc 0 pwl(0 0 1u 0 1.001u 0.3 6u 0.3 6.001u 0)
vsrcn sn 0 dc 0 pwl(0 0 1u 0 1.001u 0.3 6u 0.3 6.001u 0)
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}

.param code  = 0
.param rbias = 200k

.control
save v(xmacro.n1p) v(xmacro.n1n) v(xmacro.n2p) v(xmacro.n2n) v(xmacro.vcmref)

* Each node must come back within 10 mV of its level over the last 0.5 us of
* the step's segment (5 us long), and that level must lie within 20 mV of
* vcm. step_settle_us is the longest time that took; a node still outside its
* window at the segment's end, or resting away from vcm (a latch), counts as 5 us.
let step_settle = 0
foreach trimming 0 31
  alterparam trimcode = $trimming
  reset
  tran 2n 11u 0 5n
  let cm1 = (v(xmacro.n1p) + v(xmacro.n1n)) / 2 - v(xmacro.vcmref)
  let cm2 = (v(xmacro.n2p) + v(xmacro.n2n)) / 2 - v(xmacro.vcmref)
  foreach start 1 6
    let t0 = $start * 1u
    let t1 = t0 + 5u
    let tm = t1 - 0.5u
    meas tran end1 avg cm1 from = $&tm to = $&t1
    meas tran end2 avg cm2 from = $&tm to = $&t1
    let inside = (time gt t0) and (time le t1)
    let off = (abs(cm1 - end1) gt 0.01) or (abs(cm2 - end2) gt 0.01)
    let late = vecmax(inside * off * (time - t0))
    if late > tm - t0
      let late = 5u
    end
    if abs(end1) > 0.02
      let late = 5u
    end
    if abs(end2) > 0.02
      let late = 5u
    end
    let peak1 = vecmax(inside * abs(cm1 - end1)) * 1000
    let peak2 = vecmax(inside * abs(cm2 - end2)) * 1000
    let end1_mv = end1 * 1000
    let end2_mv = end2 * 1000
    echo "trim $trimming, step at $start us: n1 and n2 common mode up to $&peak1 and $&peak2 mV from their ends, ending $&end1_mv and $&end2_mv mV from vcm, settled after $&late s"
    if late > step_settle
      let step_settle = late
    end
  end
  destroy all
end
let step_settle_us = step_settle * 1e6
print step_settle_us
.endc
.end
