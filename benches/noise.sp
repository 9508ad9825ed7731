* noise.sp   Input-referred noise at 10 MHz, code 0, trimmed
* benches/at_trim.py runs the trim loop at the tester's code for the corner
.include macro_tb.spice
* balun source, noiseless 50 ohm per side
vsrc  sd 0 dc 0 ac 1
esrcp spx 0 sd 0 0.5
esrcn snx 0 sd 0 -0.5
rsrcp spx srcp 50 noisy=0
rsrcn snx srcn 50 noisy=0
vclk clk 0 {vdd}
.control
save v(inp) v(inn) v(outp) v(outn)
foreach trimming 0 31
  alterparam code = 0
  alterparam trimcode = $trimming
  reset
  ac lin 1 10meg 10meg
  let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set pin_gain = $&gain
  echo "trim_code = $trimming"
  echo "gain from the pins at 10 MHz: $pin_gain"
  noise v(outp, outn) vsrc lin 1 10meg 10meg
  setplot noise1
  let vn_in_nv = onoise_spectrum / $pin_gain * 1e9
  print vn_in_nv
  destroy all
end
.endc
.end
