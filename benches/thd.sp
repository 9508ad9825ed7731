* thd.sp   THD at 200 mVpp differential, 5 MHz, code 0

.include macro_tb.spice

* 100 mV peak per side at 5 MHz, 50 ohm per side
vsrcp sp 0 dc 0 sin(0 0.05 5meg 0 0 0)
vsrcn sn 0 dc 0 sin(0 0.05 5meg 0 0 180)
rsrcp sp srcp 50
rsrcn sn srcn 50

vclk clk 0 {vdd}

.control
save v(outp) v(outn) v(inp) v(inn)
alterparam code = 0
reset
tran 0.1n 3u 1u
linearize v(outp) v(outn) v(inp) v(inn)
let out = v(outp) - v(outn)
let pin = v(inp) - v(inn)
let w = 2 * pi * 5meg
let h1 = sqrt(mean(out * cos(w * time))^2 + mean(out * sin(w * time))^2)
let h2 = sqrt(mean(out * cos(2 * w * time))^2 + mean(out * sin(2 * w * time))^2)
let h3 = sqrt(mean(out * cos(3 * w * time))^2 + mean(out * sin(3 * w * time))^2)
let h4 = sqrt(mean(out * cos(4 * w * time))^2 + mean(out * sin(4 * w * time))^2)
let h5 = sqrt(mean(out * cos(5 * w * time))^2 + mean(out * sin(5 * w * time))^2)
let p1 = sqrt(mean(pin * cos(w * time))^2 + mean(pin * sin(w * time))^2)
let thd_dbc = 10 * log10((h2^2 + h3^2 + h4^2 + h5^2) / h1^2)
let vin_pp_mv = 4000 * p1
print thd_dbc vin_pp_mv
.endc
.end
