* cmfb.sp   Common-mode loops of n1 and n2: return ratio and step

.include macro_open.spice

* break at each correction output, common mode on both sides
vi1p c1p n1p dc 0 ac 0
vi1n c1n n1n dc 0 ac 0
ii1p 0 c1p dc 0 ac 0 pulse(0 0 0 1n 1n 1 2)
ii1n 0 c1n dc 0 ac 0 pulse(0 0 0 1n 1n 1 2)
vi2p c2p n2p dc 0 ac 0
vi2n c2n n2n dc 0 ac 0
ii2p 0 c2p dc 0 ac 0 pulse(0 0 0 1n 1n 1 2)
ii2n 0 c2n dc 0 ac 0 pulse(0 0 0 1n 1n 1 2)

* quiet input, slicer in reset
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}

.control
save c1p c2p n1p n1n n2p n2n vcmref i(vi1p) i(vi2p) xcore.xcm1.vcasc xcore.xcm1.gate xcore.xcm2.gate

foreach trim 0 31
  foreach boost 0 15
    alterparam trimcode = $trim
    alterparam code = $boost
    reset

    * operating point of the correction outputs
    op
    let vcasc_v = v(xcore.xcm1.vcasc)
    let gate1_v = v(xcore.xcm1.gate)
    let gate2_v = v(xcore.xcm2.gate)
    let corr1_ua = i(vi1p) * 1e6
    let corr2_ua = i(vi2p) * 1e6
    echo "trim $trim code $boost: vcasc $&vcasc_v V, OTA outputs $&gate1_v V and $&gate2_v V, net correction $&corr1_ua uA (n1) and $&corr2_ua uA (n2)"
    print vcasc_v
    destroy all

    foreach node 1 2
      * voltage injection, then current injection
      alter vi{$node}p acmag = 1
      alter vi{$node}n acmag = 1
      ac dec 10 1 1g
      let tv = -v(c{$node}p) / v(n{$node}p)
      set vplot = $curplot
      alter vi{$node}p acmag = 0
      alter vi{$node}n acmag = 0
      alter ii{$node}p acmag = 1
      alter ii{$node}n acmag = 1
      ac dec 10 1 1g
      alter ii{$node}p acmag = 0
      alter ii{$node}n acmag = 0
      let ti = -(i(vi{$node}p) - 1) / i(vi{$node}p)
      let tv = {$vplot}.tv
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let loop_mag = mag(loop)

      * Phase is followed without folding from 1 Hz. A sound loop starts as a
      * positive real number and crosses over between -180 and 0 degrees; any
      * other loop is given a margin of 0.
      let loop_deg = 180 / pi * cph(loop)
      let lf_phase_deg = loop_deg[0]
      meas ac fc when loop_mag = 1 fall = 1
      meas ac phase_fc find loop_deg at = $&fc
      let pm_deg = 180 + phase_fc
      if abs(lf_phase_deg) > 45
        let pm_deg = 0
      end
      if phase_fc >= 0
        let pm_deg = 0
      end
      if phase_fc <= -180
        let pm_deg = 0
      end
      echo "n$node loop, trim $trim code $boost: crossover $&fc Hz at $&phase_fc deg"
      print lf_phase_deg pm_deg
      destroy $vplot
      destroy all
    end

    * closed-loop steps of 2 uA per side, into n1 at 1 us and into n2 at 3 us
    alter @ii1p[pulse] = [ 0 2u 1u 1n 1n 10u 20u ]
    alter @ii1n[pulse] = [ 0 2u 1u 1n 1n 10u 20u ]
    alter @ii2p[pulse] = [ 0 2u 3u 1n 1n 10u 20u ]
    alter @ii2n[pulse] = [ 0 2u 3u 1n 1n 10u 20u ]
    tran 0.5n 5u 0 2n
    foreach source ii1p ii1n ii2p ii2n
      alter @$source[pulse] = [ 0 0 0 1n 1n 1 2 ]
    end
    foreach node 1 2
      let t0 = 2u * $node - 1u
      let t1 = t0 + 2u
      let ta = t0 - 0.2u
      let tb = t1 - 0.2u
      let cm = (v(n{$node}p) + v(n{$node}n)) / 2
      meas tran cm_before avg cm from = $&ta to = $&t0
      meas tran cm_after avg cm from = $&tb to = $&t1
      let inside = (time gt t0) and (time le t1)
      let peak = vecmax(inside * abs(cm - cm_before))
      let band = 0.1 * peak
      if band < 1m
        let band = 1m
      end
      let outside = inside * (abs(cm - cm_after) gt band)
      let step_settle_ns = vecmax(outside * (time - t0)) * 1e9
      let peak_mv = peak * 1e3
      echo "n$node step, trim $trim code $boost: peak $&peak_mv mV"
      print step_settle_ns
    end
    destroy all
  end
end
.endc
.end
