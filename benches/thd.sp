* thd.sp   THD at 200 mVpp differential, 5 MHz, code 0, trimmed
* benches/at_trim.py runs the trim loop at the tester's code for the corner
.include macro_tb.spice
* 100 mV peak per side at 5 MHz, 50 ohm per side
vsrcp sp 0 dc 0 sin(0 0.05 5meg 0 0 0)
vsrcn sn 0 dc 0 sin(0 0.05 5meg 0 0 180)
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}
.control
save v(outp) v(outn) v(inp) v(inn)
foreach trimming 0 31
  alterparam code = 0
  alterparam trimcode = $trimming
  reset
  * One period of settling, then two windows of two periods on a 0.25 ns grid. Each window holds
  * whole periods and not its closing sample, because that one sample leaks enough of the
  * fundamental into the harmonics to move the THD by a decibel.
  tran 0.25n 1u
  linearize v(outp) v(outn) v(inp) v(inn)
  let out = v(outp) - v(outn)
  let pin = v(inp) - v(inn)
  let w = 2 * pi * 5meg
  let h = vector(5)
  let first = vector(5)
  let start = 800
  while start < 4000
    let tw = time[start, start + 1599]
    let ow = out[start, start + 1599]
    let k = 1
    while k < 6
      let h[k - 1] = sqrt(mean(ow * cos(k * w * tw))^2 + mean(ow * sin(k * w * tw))^2)
      let k = k + 1
    end
    if start = 800
      let first = h
    end
    let start = start + 1600
  end
  let pw = pin[2400, 3999]
  let p1 = sqrt(mean(pw * cos(w * tw))^2 + mean(pw * sin(w * tw))^2)
  let thd_first = 10 * log10((first[1]^2 + first[2]^2 + first[3]^2 + first[4]^2) / first[0]^2)
  let thd_last = 10 * log10((h[1]^2 + h[2]^2 + h[3]^2 + h[4]^2) / h[0]^2)
  let vin_pp_mv = 4000 * p1
  echo "trim_code = $trimming"
  echo "trim $trimming: THD $&thd_first dBc over 0.2 to 0.6 us, $&thd_last dBc over 0.6 to 1 us"
  * a window that still moves is a failed run, never a figure
  if abs(thd_last - thd_first) > 0.5 or abs(h[0] / first[0] - 1) > 1e-3
    echo "Error: the output at trim $trimming has not settled within 0.6 us"
  else
    let thd_dbc = thd_last
    print thd_dbc vin_pp_mv
  end
  destroy all
end
.endc
.end
