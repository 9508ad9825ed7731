* dac.sp   Zero position K_z from the biquad's own transfer, both trim ends
.include macro_tb.spice
* differential source, 50 ohm per side
vsrcp sp 0 dc 0 ac 0.5
vsrcn sn 0 dc 0 ac 0.5 180
rsrcp sp srcp 50
rsrcn sn srcn 50
* slicer held in reset
vclk clk 0 {vdd}
.control
save v(inp) v(inn) v(xmacro.n2p) v(xmacro.n2n)
foreach trimming 0 31
  echo "trim_code = $trimming"
  foreach boost 0 15
    alterparam trimcode = $trimming
    alterparam code = $boost
    reset
    ac dec 10 1k 1g
    let gain = mag((v(xmacro.n2n) - v(xmacro.n2p)) / (v(inp) - v(inn)))
    meas ac glow find gain at=1k
    meas ac ghigh find gain at=300meg
    let kz = sqrt(glow / ghigh)
    echo "trim $trimming, code $boost: gain $&glow at 1 kHz, $&ghigh at 300 MHz"
    echo "kz$boost = $&kz"
    destroy all
  end
end
.endc
.end
