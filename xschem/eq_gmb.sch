v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vb1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vb0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=iz}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vcp}
T {eq_gmb   Damping transconductor G_2b, fast cancelling mirror} -400 -300 0 0 0.5 0.5 {}
T {Widths set for gmax = 625 uS at Iz = 87.5 uA per half} -400 -260 0 0 0.2 0.2 {}
T {Bias input and common-mode sink} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MZD L=2 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iz}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=zd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {Iz copy, 4x the pin diode, cascoded like the diode, long for low noise} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MZDC L=2 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=zd}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=iz}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MND L=0.25 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l9 lab=cmg}
C {lab_pin.sym} 20 220 0 1 {name=l10 lab=nd}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {cm mirror unit 0.84/0.25, the same W, L and cascode for diode and sinks, so the ratio is a count. The short unit keeps n2's common-mode conductance positive up to 300 MHz at ff; the width keeps the residue's sign under mismatch, because a sample whose sinks fell below the legs latched n2 high. G_2b's differential sink mismatch does not reach the output, because n1 integrates it away. Sinks 36 units per side against the 32 that cancel: alpha = +1/8} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=MNDC L=0.5 W=1.26 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 350 0 0 {name=l13 lab=vb1}
C {lab_pin.sym} 20 320 0 1 {name=l14 lab=cmg}
C {lab_pin.sym} 20 380 0 1 {name=l15 lab=nd}
C {lab_pin.sym} 20 350 0 1 {name=l16 lab=vss}
T {Half p} 500 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 500 0 0 {name=MT1p L=1 W=0.688 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l17 lab=vb1}
C {lab_pin.sym} 520 470 0 1 {name=l18 lab=d1p}
C {lab_pin.sym} 520 530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l20 lab=vss}
T {triode divider, W/L for V near 0.13 V at Iz} 590 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=MT0p L=1 W=0.688 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l21 lab=vb0}
C {lab_pin.sym} 920 470 0 1 {name=l22 lab=d0p}
C {lab_pin.sym} 920 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 500 0 0 {name=MTIp L=1 W=0.688 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 500 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1320 470 0 1 {name=l26 lab=dip}
C {lab_pin.sym} 1320 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MC1p L=0.3 W=1.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l29 lab=vcnp}
C {lab_pin.sym} 520 370 0 1 {name=l30 lab=vcnp}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=d1p}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=vss}
T {cascode 1.4/0.3, short so that the pole at dip stays far above the servo crossover, which here takes in G_2b's own loop through n2} 590 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MC0p L=0.3 W=1.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l33 lab=vcnp}
C {lab_pin.sym} 920 370 0 1 {name=l34 lab=a0p}
C {lab_pin.sym} 920 430 0 1 {name=l35 lab=d0p}
C {lab_pin.sym} 920 400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MCIp L=0.3 W=1.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l37 lab=vcnp}
C {lab_pin.sym} 1320 370 0 1 {name=l38 lab=servop}
C {lab_pin.sym} 1320 430 0 1 {name=l39 lab=dip}
C {lab_pin.sym} 1320 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MM1p L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l41 lab=a0p}
C {lab_pin.sym} 520 70 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l43 lab=m1p}
C {lab_pin.sym} 520 100 0 1 {name=l44 lab=vdd}
T {long mirror for equal currents and low gm} 590 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MM0p L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l45 lab=a0p}
C {lab_pin.sym} 920 70 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l47 lab=m0p}
C {lab_pin.sym} 920 100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=MMIp L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l49 lab=a0p}
C {lab_pin.sym} 1320 70 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1320 130 0 1 {name=l51 lab=mip}
C {lab_pin.sym} 1320 100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 250 0 0 {name=MMC1p L=0.5 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 520 220 0 1 {name=l54 lab=m1p}
C {lab_pin.sym} 520 280 0 1 {name=l55 lab=vcnp}
C {lab_pin.sym} 520 250 0 1 {name=l56 lab=vdd}
T {holds the mirror Vds equal on all three branches} 590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MMC0p L=0.5 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} 920 220 0 1 {name=l58 lab=m0p}
C {lab_pin.sym} 920 280 0 1 {name=l59 lab=a0p}
C {lab_pin.sym} 920 250 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 250 0 0 {name=MMCIp L=0.5 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l61 lab=vcp}
C {lab_pin.sym} 1320 220 0 1 {name=l62 lab=mip}
C {lab_pin.sym} 1320 280 0 1 {name=l63 lab=servop}
C {lab_pin.sym} 1320 250 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MZp L=2 W=1.25 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l65 lab=iz}
C {lab_pin.sym} 120 70 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l67 lab=zp}
C {lab_pin.sym} 120 100 0 1 {name=l68 lab=vdd}
T {Iz copy, 4x the pin diode, cascoded like the diode, long for low noise} 190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 250 0 0 {name=MZCp L=2 W=1.25 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} 120 220 0 1 {name=l70 lab=zp}
C {lab_pin.sym} 120 280 0 1 {name=l71 lab=d1p}
C {lab_pin.sym} 120 250 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MSp L=0.5 W=0.66 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l73 lab=servop}
C {lab_pin.sym} 1720 70 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {name=l75 lab=sp}
C {lab_pin.sym} 1720 100 0 1 {name=l76 lab=vdd}
T {servo, leg and cm copy unit 0.66/0.5, standard Vt keeps the servo node low at ff. The gate area sets the servo crossover and matches the legs} 1790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 250 0 0 {name=MSCp L=0.35 W=1.05 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 250 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 1720 220 0 1 {name=l78 lab=sp}
C {lab_pin.sym} 1720 280 0 1 {name=l79 lab=dip}
C {lab_pin.sym} 1720 250 0 1 {name=l80 lab=vdd}
T {cascode unit 0.525/0.35 (servo 1.05/0.35), one per leg and copy unit, so sp, op and kp sit at one voltage. The short length keeps the pole at sp far above the servo crossover} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MOp L=0.5 W=0.66 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l81 lab=servop}
C {lab_pin.sym} 1720 370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1720 430 0 1 {name=l83 lab=op}
C {lab_pin.sym} 1720 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 550 0 0 {name=MOCp L=0.35 W=0.525 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 550 0 0 {name=l85 lab=vcp}
C {lab_pin.sym} 1720 520 0 1 {name=l86 lab=op}
C {lab_pin.sym} 1720 580 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 1720 550 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MKp L=0.5 W=0.66 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l89 lab=servop}
C {lab_pin.sym} 2120 70 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2120 130 0 1 {name=l91 lab=kp}
C {lab_pin.sym} 2120 100 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MKCp L=0.35 W=0.525 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l93 lab=vcp}
C {lab_pin.sym} 2120 220 0 1 {name=l94 lab=kp}
C {lab_pin.sym} 2120 280 0 1 {name=l95 lab=cmg}
C {lab_pin.sym} 2120 250 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNSp L=0.25 W=0.84 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l97 lab=cmg}
C {lab_pin.sym} 2120 370 0 1 {name=l98 lab=nsp}
C {lab_pin.sym} 2120 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 550 0 0 {name=MNSCp L=0.5 W=1.26 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 550 0 0 {name=l101 lab=vb1}
C {lab_pin.sym} 2120 520 0 1 {name=l102 lab=outp}
C {lab_pin.sym} 2120 580 0 1 {name=l103 lab=nsp}
C {lab_pin.sym} 2120 550 0 1 {name=l104 lab=vss}
T {sink cascode unit 1.26/0.5 lvt, one per sink unit, so nd and ns sit at one voltage. Three times the mirror unit's width keeps nd up when a large input common mode drives the servo currents high, so the diode and the copy cascodes stay saturated and the cell cannot turn to sourcing (300 mV step at ff)} 2190 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MSE0p L=0.5 W=0.525 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 520 670 0 1 {name=l106 lab=vcnp}
C {lab_pin.sym} 520 730 0 1 {name=l107 lab=st0p}
C {lab_pin.sym} 520 700 0 1 {name=l108 lab=vss}
T {enable, the servo sink waits for vcn so the leg stays off} 590 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MST0p L=16 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l109 lab=vb0}
C {lab_pin.sym} 520 770 0 1 {name=l110 lab=st0p}
C {lab_pin.sym} 520 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l112 lab=vss}
T {start-up sinks on the three mirror outputs, one 0.3 uA unit per slice, lvt like the vb0 diode so they still conduct at ss and -40 C. The sink on vcn is twice as long, so the mirror always leaves the cascode diode a net current and the bias loop cannot rest at the start-up current} 590 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MSE1p L=0.5 W=0.525 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 920 670 0 1 {name=l114 lab=a0p}
C {lab_pin.sym} 920 730 0 1 {name=l115 lab=st1p}
C {lab_pin.sym} 920 700 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MST1p L=8 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l117 lab=vb0}
C {lab_pin.sym} 920 770 0 1 {name=l118 lab=st1p}
C {lab_pin.sym} 920 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MSE2p L=0.5 W=0.525 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 700 0 0 {name=l121 lab=vcnp}
C {lab_pin.sym} 1320 670 0 1 {name=l122 lab=servop}
C {lab_pin.sym} 1320 730 0 1 {name=l123 lab=st2p}
C {lab_pin.sym} 1320 700 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 800 0 0 {name=MST2p L=8 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l125 lab=vb0}
C {lab_pin.sym} 1320 770 0 1 {name=l126 lab=st2p}
C {lab_pin.sym} 1320 830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l128 lab=vss}
T {Half n} 2300 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=MT1n L=1 W=0.688 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 500 0 0 {name=l129 lab=vb1}
C {lab_pin.sym} 2320 470 0 1 {name=l130 lab=d1n}
C {lab_pin.sym} 2320 530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2320 500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 500 0 0 {name=MT0n L=1 W=0.688 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 500 0 0 {name=l133 lab=vb0}
C {lab_pin.sym} 2720 470 0 1 {name=l134 lab=d0n}
C {lab_pin.sym} 2720 530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 500 0 0 {name=MTIn L=1 W=0.688 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 500 0 0 {name=l137 lab=inn}
C {lab_pin.sym} 3120 470 0 1 {name=l138 lab=din}
C {lab_pin.sym} 3120 530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3120 500 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MC1n L=0.3 W=1.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 400 0 0 {name=l141 lab=vcnn}
C {lab_pin.sym} 2320 370 0 1 {name=l142 lab=vcnn}
C {lab_pin.sym} 2320 430 0 1 {name=l143 lab=d1n}
C {lab_pin.sym} 2320 400 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MC0n L=0.3 W=1.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l145 lab=vcnn}
C {lab_pin.sym} 2720 370 0 1 {name=l146 lab=a0n}
C {lab_pin.sym} 2720 430 0 1 {name=l147 lab=d0n}
C {lab_pin.sym} 2720 400 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 400 0 0 {name=MCIn L=0.3 W=1.4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 400 0 0 {name=l149 lab=vcnn}
C {lab_pin.sym} 3120 370 0 1 {name=l150 lab=servon}
C {lab_pin.sym} 3120 430 0 1 {name=l151 lab=din}
C {lab_pin.sym} 3120 400 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=MM1n L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=l153 lab=a0n}
C {lab_pin.sym} 2320 70 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2320 130 0 1 {name=l155 lab=m1n}
C {lab_pin.sym} 2320 100 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=MM0n L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 100 0 0 {name=l157 lab=a0n}
C {lab_pin.sym} 2720 70 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2720 130 0 1 {name=l159 lab=m0n}
C {lab_pin.sym} 2720 100 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 100 0 0 {name=MMIn L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l161 lab=a0n}
C {lab_pin.sym} 3120 70 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 3120 130 0 1 {name=l163 lab=min}
C {lab_pin.sym} 3120 100 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 250 0 0 {name=MMC1n L=0.5 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 250 0 0 {name=l165 lab=vcp}
C {lab_pin.sym} 2320 220 0 1 {name=l166 lab=m1n}
C {lab_pin.sym} 2320 280 0 1 {name=l167 lab=vcnn}
C {lab_pin.sym} 2320 250 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 250 0 0 {name=MMC0n L=0.5 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 250 0 0 {name=l169 lab=vcp}
C {lab_pin.sym} 2720 220 0 1 {name=l170 lab=m0n}
C {lab_pin.sym} 2720 280 0 1 {name=l171 lab=a0n}
C {lab_pin.sym} 2720 250 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 250 0 0 {name=MMCIn L=0.5 W=1.25 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 250 0 0 {name=l173 lab=vcp}
C {lab_pin.sym} 3120 220 0 1 {name=l174 lab=min}
C {lab_pin.sym} 3120 280 0 1 {name=l175 lab=servon}
C {lab_pin.sym} 3120 250 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=MZn L=2 W=1.25 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l177 lab=iz}
C {lab_pin.sym} 1920 70 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1920 130 0 1 {name=l179 lab=zn}
C {lab_pin.sym} 1920 100 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 250 0 0 {name=MZCn L=2 W=1.25 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 250 0 0 {name=l181 lab=vcp}
C {lab_pin.sym} 1920 220 0 1 {name=l182 lab=zn}
C {lab_pin.sym} 1920 280 0 1 {name=l183 lab=d1n}
C {lab_pin.sym} 1920 250 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MSn L=0.5 W=0.66 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 100 0 0 {name=l185 lab=servon}
C {lab_pin.sym} 3520 70 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 3520 130 0 1 {name=l187 lab=sn}
C {lab_pin.sym} 3520 100 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 250 0 0 {name=MSCn L=0.35 W=1.05 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 250 0 0 {name=l189 lab=vcp}
C {lab_pin.sym} 3520 220 0 1 {name=l190 lab=sn}
C {lab_pin.sym} 3520 280 0 1 {name=l191 lab=din}
C {lab_pin.sym} 3520 250 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MOn L=0.5 W=0.66 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 400 0 0 {name=l193 lab=servon}
C {lab_pin.sym} 3520 370 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 3520 430 0 1 {name=l195 lab=on}
C {lab_pin.sym} 3520 400 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 550 0 0 {name=MOCn L=0.35 W=0.525 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3480 550 0 0 {name=l197 lab=vcp}
C {lab_pin.sym} 3520 520 0 1 {name=l198 lab=on}
C {lab_pin.sym} 3520 580 0 1 {name=l199 lab=outn}
C {lab_pin.sym} 3520 550 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MKn L=0.5 W=0.66 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 100 0 0 {name=l201 lab=servon}
C {lab_pin.sym} 3920 70 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 3920 130 0 1 {name=l203 lab=kn}
C {lab_pin.sym} 3920 100 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 250 0 0 {name=MKCn L=0.35 W=0.525 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 250 0 0 {name=l205 lab=vcp}
C {lab_pin.sym} 3920 220 0 1 {name=l206 lab=kn}
C {lab_pin.sym} 3920 280 0 1 {name=l207 lab=cmg}
C {lab_pin.sym} 3920 250 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 400 0 0 {name=MNSn L=0.25 W=0.84 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 400 0 0 {name=l209 lab=cmg}
C {lab_pin.sym} 3920 370 0 1 {name=l210 lab=nsn}
C {lab_pin.sym} 3920 430 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3920 400 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 550 0 0 {name=MNSCn L=0.5 W=1.26 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 550 0 0 {name=l213 lab=vb1}
C {lab_pin.sym} 3920 520 0 1 {name=l214 lab=outn}
C {lab_pin.sym} 3920 580 0 1 {name=l215 lab=nsn}
C {lab_pin.sym} 3920 550 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MSE0n L=0.5 W=0.525 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2320 670 0 1 {name=l218 lab=vcnn}
C {lab_pin.sym} 2320 730 0 1 {name=l219 lab=st0n}
C {lab_pin.sym} 2320 700 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 800 0 0 {name=MST0n L=16 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 800 0 0 {name=l221 lab=vb0}
C {lab_pin.sym} 2320 770 0 1 {name=l222 lab=st0n}
C {lab_pin.sym} 2320 830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2320 800 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MSE1n L=0.5 W=0.525 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 700 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2720 670 0 1 {name=l226 lab=a0n}
C {lab_pin.sym} 2720 730 0 1 {name=l227 lab=st1n}
C {lab_pin.sym} 2720 700 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 800 0 0 {name=MST1n L=8 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 800 0 0 {name=l229 lab=vb0}
C {lab_pin.sym} 2720 770 0 1 {name=l230 lab=st1n}
C {lab_pin.sym} 2720 830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 700 0 0 {name=MSE2n L=0.5 W=0.525 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 700 0 0 {name=l233 lab=vcnn}
C {lab_pin.sym} 3120 670 0 1 {name=l234 lab=servon}
C {lab_pin.sym} 3120 730 0 1 {name=l235 lab=st2n}
C {lab_pin.sym} 3120 700 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 800 0 0 {name=MST2n L=8 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 800 0 0 {name=l237 lab=vb0}
C {lab_pin.sym} 3120 770 0 1 {name=l238 lab=st2n}
C {lab_pin.sym} 3120 830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3120 800 0 1 {name=l240 lab=vss}
