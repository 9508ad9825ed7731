* offset.sp   Output offset, inputs at VCM, code 0, mid trim

.include macro_tb.spice

* inputs held at the pin common mode through the bias network only
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50

vclk clk 0 {vdd}

.param code = 0
.param trimcode = 16

.control
save v(outp) v(outn)
tran 10n 4u
let outd = v(outp) - v(outn)
meas tran vos avg outd from=3u to=4u
let vos_mv = vos * 1000
print vos_mv
.endc
.end
