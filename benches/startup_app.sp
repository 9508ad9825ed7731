* startup_app.sp   Power-up in the application network at code 15

.include macro_tb.spice

* quiet source behind the application's 100 pF and 200 kohm per side
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50

vclk clk 0 {vdd}

.param code  = 15
.param rbias = 200k

.control
save v(xmacro.n1p) v(xmacro.n1n) v(xmacro.n2p) v(xmacro.n2n)
+ v(xmacro.vcmref) v(outp) v(outn) i(vsupply)

* The pins start at 0 V and charge through 200 kohm, so eq_gmt comes up
* over about 100 us. Levels are read to a few millivolts, so the default
* tolerance is enough.
option reltol=1e-3
let supply = @vsupply[dc]
alter @vsupply[pwl] = [ 0 0 1u $&supply 150u $&supply ]
tran 20n 150u 0 50n

let idd = -i(vsupply)
let cm1 = (v(xmacro.n1p) + v(xmacro.n1n)) / 2 - v(xmacro.vcmref)
let cm2 = (v(xmacro.n2p) + v(xmacro.n2n)) / 2 - v(xmacro.vcmref)
let outd = v(outp) - v(outn)
meas tran idd_end avg idd from = 145u to = 150u
meas tran out_end avg outd from = 145u to = 150u
let cm1_end = cm1[length(cm1) - 1]
let cm2_end = cm2[length(cm2) - 1]
let off_cm = (abs(cm1 - cm1_end) gt 0.01) or (abs(cm2 - cm2_end) gt 0.01)
let off_idd = abs(idd / idd_end - 1) gt 0.05
let late = vecmax((off_cm or off_idd) * time)
let out_mv = out_end * 1000

* The common mode that each node settles to differs from vcm by the CMFB's own
* offset under mismatch (up to about 20 mV), while a node caught in a wrong
* equilibrium sits hundreds of millivolts away. Settling is therefore read
* against each node's final value, and the final value against vcm.
let cm1_mv = cm1_end * 1000
let cm2_mv = cm2_end * 1000
let cm_end_mv = abs(cm1_mv)
if abs(cm2_mv) > cm_end_mv
  let cm_end_mv = abs(cm2_mv)
end
echo "end of run: n1 and n2 common mode $&cm1_mv mV and $&cm2_mv mV from vcm, output $&out_mv mV, supply $&idd_end A"

* a run that is still moving at its end counts as the whole run
let app_settle_us = late * 1e6
print app_settle_us cm_end_mv
.endc
.end
