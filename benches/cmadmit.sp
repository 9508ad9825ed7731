* cmadmit.sp   Common-mode admittance of n1 and n2 with both CMFB loops open

.include macro_open.spice

* Each correction reaches its node through a 0 V source that reads its
* current, so the loops stay closed and the operating point is the macro's.
vi1p c1p n1p dc 0
vi1n c1n n1n dc 0
vi2p c2p n2p dc 0
vi2n c2n n2n dc 0

* common-mode test current into each node, both sides alike
ij1p 0 n1p dc 0 ac 0
ij1n 0 n1n dc 0 ac 0
ij2p 0 n2p dc 0 ac 0
ij2n 0 n2n dc 0 ac 0

* quiet input, slicer in reset
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {vdd}

.control
save n1p n1n n2p n2n i(vi1p) i(vi1n) i(vi2p) i(vi2n)

* The common-mode currents into n1 and n2 from everything but the two CMFB
* corrections are Y (v1, v2), with Y found from two test currents, one into
* each node, as the test current plus the correction that answered it. With
* both loops open, each node's own admittance is then Y11 - Y12 Y21 / Y22
* (and the same for n2). Its real part must stay positive from 1 kHz to
* 300 MHz (no right-half-plane common-mode pole), and Im(Y) / w from 10 to
* 100 MHz positive (no negative capacitance near f0).
foreach trim 0 31
  foreach boost 0 15
    alterparam trimcode = $trim
    alterparam code = $boost
    reset
    alter ij1p acmag = 1
    alter ij1n acmag = 1
    ac dec 20 1k 300meg
    set plot_a = $curplot
    alter ij1p acmag = 0
    alter ij1n acmag = 0
    alter ij2p acmag = 1
    alter ij2n acmag = 1
    ac dec 20 1k 300meg
    alter ij2p acmag = 0
    alter ij2n acmag = 0
    * per side: v is the common mode, i the test plus the correction current
    let va1 = ({$plot_a}.v(n1p) + {$plot_a}.v(n1n)) / 2
    let va2 = ({$plot_a}.v(n2p) + {$plot_a}.v(n2n)) / 2
    let ia1 = 1 + ({$plot_a}.i(vi1p) + {$plot_a}.i(vi1n)) / 2
    let ia2 = ({$plot_a}.i(vi2p) + {$plot_a}.i(vi2n)) / 2
    let vb1 = (v(n1p) + v(n1n)) / 2
    let vb2 = (v(n2p) + v(n2n)) / 2
    let ib1 = (i(vi1p) + i(vi1n)) / 2
    let ib2 = 1 + (i(vi2p) + i(vi2n)) / 2
    let det = va1 * vb2 - va2 * vb1
    let y11 = (ia1 * vb2 - ib1 * va2) / det
    let y12 = (ib1 * va1 - ia1 * vb1) / det
    let y21 = (ia2 * vb2 - ib2 * va2) / det
    let y22 = (ib2 * va1 - ia2 * vb1) / det
    let near = (frequency ge 10meg) and (frequency le 100meg)
    let g11 = real(y11) * 1e6
    let g22 = real(y22) * 1e6
    let g11min = vecmin(g11)
    let g22min = vecmin(g22)
    let f11 = vecmax((g11 eq g11min) * frequency)
    echo "DEBUG y11 min $&g11min uS at $&f11, y22 min $&g22min"
    foreach node 1 2
      if $node = 1
        let y = y11 - y12 * y21 / y22
      else
        let y = y22 - y12 * y21 / y11
      end
      let g_us = real(y) * 1e6
      let c_ff = imag(y) / (2 * pi * frequency) * 1e15
      let cm_conductance_us = real(vecmin(g_us))
      let cm_capacitance_ff = real(vecmin(near * c_ff + (1 - near) * 1e9))
      let fmin_g = vecmin(g_us)
      let at_min = vecmax((g_us eq fmin_g) * frequency)
      echo "n$node least conductance at $&at_min Hz"
      meas ac g_low find g_us at = 1k
      meas ac c_f0 find c_ff at = 30meg
      echo "n$node, trim $trim code $boost: $&g_low uS at 1 kHz, $&c_f0 fF at 30 MHz"
      print cm_conductance_us cm_capacitance_ff
    end
    destroy all
  end
end
.endc
.end
