* offset.sp   Output offset, inputs at VCM, code 0, tt trim code
.include macro_tb.spice
* inputs held at the pin common mode through the bias network only
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}
* the code that the tester search gives tt parts (trim bench at tt)
.param code = 0
.param trimcode = 16
.control
save v(outp) v(outn)
tran 10n 1u
let outd = v(outp) - v(outn)
meas tran vos_early avg outd from=0 to=0.5u
meas tran vos avg outd from=0.5u to=1u
echo "trim_code = 16"
* an output still moving after the operating point is a failed run, never a figure
if abs(vos - vos_early) > 0.1m
  echo "Error: the output moved by $&vos_early to $&vos V after the operating point"
else
  let vos_mv = vos * 1000
  print vos_mv
end
.endc
.end
