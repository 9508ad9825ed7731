v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
eq_bias.sch   Bias currents, gm references and trim DAC
---------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
T {ports} -400 -620 0 0 0.25 0.25 {}
C {iopin.sym} -380 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -520 0 0 {name=p3 lab=iref}
C {ipin.sym} -380 -490 0 0 {name=p4 lab=t4}
C {ipin.sym} -380 -460 0 0 {name=p5 lab=t3}
C {ipin.sym} -380 -430 0 0 {name=p6 lab=t2}
C {ipin.sym} -380 -400 0 0 {name=p7 lab=t1}
C {ipin.sym} -380 -370 0 0 {name=p8 lab=t0}
C {opin.sym} -380 -340 0 0 {name=p9 lab=vb1}
C {opin.sym} -380 -310 0 0 {name=p10 lab=vb0}
C {opin.sym} -380 -280 0 0 {name=p11 lab=vcm}
C {opin.sym} -380 -250 0 0 {name=p12 lab=vcmpin}
C {opin.sym} -380 -220 0 0 {name=p13 lab=vcp}
C {opin.sym} -380 -190 0 0 {name=p14 lab=iz3}
C {opin.sym} -380 -160 0 0 {name=p15 lab=iz2}
C {opin.sym} -380 -130 0 0 {name=p16 lab=iz1}
C {opin.sym} -380 -100 0 0 {name=p17 lab=iz0}
C {opin.sym} -380 -70 0 0 {name=p18 lab=icm1}
C {opin.sym} -380 -40 0 0 {name=p19 lab=icm0}
C {opin.sym} -380 -10 0 0 {name=p20 lab=ibuf1}
C {opin.sym} -380 20 0 0 {name=p21 lab=ibuf0}
T {reference and current mirrors} -40 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=4 W=4 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=pg}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M5 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l6 lab=vb1}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M6 L=4 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l10 lab=rtop}
C {lab_pin.sym} 380 -300 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M7 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l14 lab=icm0}
C {lab_pin.sym} 580 -300 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M8 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l18 lab=icm1}
C {lab_pin.sym} 780 -300 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M9 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l22 lab=ibuf0}
C {lab_pin.sym} 980 -300 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M10 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 -270 0 1 {name=l26 lab=ibuf1}
C {lab_pin.sym} 1180 -300 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M11 L=4 W=4 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l30 lab=dg}
C {lab_pin.sym} 1380 -300 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 1420 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M12 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l34 lab=vcasn}
C {lab_pin.sym} 1580 -300 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1620 -300 0 1 {name=l36 lab=vdd}
T {2.5 uA per unit, L=4 for low CLM error
lvt for headroom at 1.62 V} -40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=4 W=2 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 220 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l43 lab=iref}
C {lab_pin.sym} 220 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 420 30 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 420 0 0 1 {name=l48 lab=vss}
T {8 units of 2.5 uA take iref, 7 give 17.5 uA} -40 60 0 0 0.2 0.2 {}
T {cascode gate biases} 1740 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=M13 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1820 -270 0 1 {name=l50 lab=vcp}
C {lab_pin.sym} 1780 -300 0 0 {name=l51 lab=vcp}
C {lab_pin.sym} 1820 -300 0 1 {name=l52 lab=vdd}
T {weak diode, vcp = vdd - |Vtp| - 0.5 V
at 5 uA, left about 0.3 V on the source device
of each leg at 70 uA, before the cell currents went up 1.2 times} 1740 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M14 L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 lab=vcasn}
C {lab_pin.sym} 1820 30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l55 lab=vcasn}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=vss}
T {weak diode at 2.5 uA puts 0.25 V
on the DAC unit devices} 1740 60 0 0 0.2 0.2 {}
T {gm reference string} 2160 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -300 0 0 {name=R1 L=11.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -330 0 1 {name=l57 lab=vb1}
C {lab_pin.sym} 2200 -270 0 1 {name=l58 lab=vcm}
C {lab_pin.sym} 2180 -300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -160 0 0 {name=R2 L=11.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -190 0 1 {name=l60 lab=vcm}
C {lab_pin.sym} 2200 -130 0 1 {name=l61 lab=vb0}
C {lab_pin.sym} 2180 -160 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 0 0 0 {name=M15 L=1 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l63 lab=vb0}
C {lab_pin.sym} 2160 0 0 0 {name=l64 lab=vb0}
C {lab_pin.sym} 2200 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2200 0 0 1 {name=l66 lab=vss}
T {10 uA from iref and about 1.0 uA through RF, 25.2 kOhm gives 0.28 V
untrimmed. lvt at L=1 like the triode
devices, W/L 1.75 for vb0 - Vt = 0.2 V at 11 uA} 2160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1980 -300 0 0 {name=RF L=808 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -330 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1980 -270 0 1 {name=l302 lab=vb1}
C {lab_pin.sym} 1960 -300 0 0 {name=l303 lab=vss}
T {supply feed of the string, RF 805 kOhm at tt: Vb1 - Vb0 rises 5.8 % from 1.62 to 1.98 V, about what the cells' gm
does at a fixed Vb1 - Vb0 (the drains of the divider cascodes follow vdd), so gm and f0 hold over the supply} 1640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 1 {name=l67 lab=vb1}
C {lab_pin.sym} 2400 -270 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -160 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2400 -190 0 1 {name=l69 lab=vb0}
C {lab_pin.sym} 2400 -130 0 1 {name=l70 lab=vss}
T {replica for the vcm pin, 8 times the string so
the pin can charge the input coupling at power-up.
Eight resistor instances each, because m on the
kit resistor is dropped by ngspice} 2660 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -300 0 0 {name=R3[7:0] L=12.95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -330 0 1 {name=l71 lab=rtop}
C {lab_pin.sym} 2700 -270 0 1 {name=l72 lab=vcmpin}
C {lab_pin.sym} 2680 -300 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -160 0 0 {name=R4[7:0] L=12.95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -190 0 1 {name=l74 lab=vcmpin}
C {lab_pin.sym} 2700 -130 0 1 {name=l75 lab=rb0}
C {lab_pin.sym} 2680 -160 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 0 0 0 {name=M16 L=1 W=1.6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l77 lab=rb0}
C {lab_pin.sym} 2660 0 0 0 {name=l78 lab=rb0}
C {lab_pin.sym} 2700 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2700 0 0 1 {name=l80 lab=vss}
T {trim DAC reference, 52 units} -40 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l81 lab=dg}
C {lab_pin.sym} 20 330 0 1 {name=l82 lab=dr}
C {lab_pin.sym} -20 300 0 0 {name=l83 lab=vcasn}
C {lab_pin.sym} 20 300 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=52 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l85 lab=dr}
C {lab_pin.sym} 220 330 0 1 {name=l86 lab=dm}
C {lab_pin.sym} 180 300 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M19 L=8 W=1 nf=1 mult=52 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l89 lab=dm}
C {lab_pin.sym} 420 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l91 lab=dg}
C {lab_pin.sym} 420 300 0 1 {name=l92 lab=vss}
T {unit W/L 1/8 at 0.34 uA, Vov about 0.12 V.
The switch is always on and matches the
drop of the output switches} -40 360 0 0 0.2 0.2 {}
T {iz0 output, (36 + t) units, each 1.5 reference units wide} -40 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M20 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l93 lab=iz0}
C {lab_pin.sym} 20 630 0 1 {name=l94 lab=a0}
C {lab_pin.sym} -20 600 0 0 {name=l95 lab=vcasn}
C {lab_pin.sym} 20 600 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M21 L=0.15 W=0.75 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l97 lab=a0}
C {lab_pin.sym} 220 630 0 1 {name=l98 lab=f0}
C {lab_pin.sym} 180 600 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=M22 L=8 W=1.5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l101 lab=f0}
C {lab_pin.sym} 220 780 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 180 750 0 0 {name=l103 lab=dg}
C {lab_pin.sym} 220 750 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M23 L=0.15 W=0.75 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=a0}
C {lab_pin.sym} 420 630 0 1 {name=l106 lab=s04}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=t4}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M24 L=8 W=1.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l109 lab=s04}
C {lab_pin.sym} 420 780 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 380 750 0 0 {name=l111 lab=dg}
C {lab_pin.sym} 420 750 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M25 L=0.15 W=0.75 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l113 lab=a0}
C {lab_pin.sym} 620 630 0 1 {name=l114 lab=s03}
C {lab_pin.sym} 580 600 0 0 {name=l115 lab=t3}
C {lab_pin.sym} 620 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M26 L=8 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l117 lab=s03}
C {lab_pin.sym} 620 780 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 580 750 0 0 {name=l119 lab=dg}
C {lab_pin.sym} 620 750 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M27 L=0.15 W=0.75 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l121 lab=a0}
C {lab_pin.sym} 820 630 0 1 {name=l122 lab=s02}
C {lab_pin.sym} 780 600 0 0 {name=l123 lab=t2}
C {lab_pin.sym} 820 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M28 L=8 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l125 lab=s02}
C {lab_pin.sym} 820 780 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 780 750 0 0 {name=l127 lab=dg}
C {lab_pin.sym} 820 750 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M29 L=0.15 W=0.75 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l129 lab=a0}
C {lab_pin.sym} 1020 630 0 1 {name=l130 lab=s01}
C {lab_pin.sym} 980 600 0 0 {name=l131 lab=t1}
C {lab_pin.sym} 1020 600 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M30 L=8 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l133 lab=s01}
C {lab_pin.sym} 1020 780 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 980 750 0 0 {name=l135 lab=dg}
C {lab_pin.sym} 1020 750 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M31 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l137 lab=a0}
C {lab_pin.sym} 1220 630 0 1 {name=l138 lab=s00}
C {lab_pin.sym} 1180 600 0 0 {name=l139 lab=t0}
C {lab_pin.sym} 1220 600 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M32 L=8 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l141 lab=s00}
C {lab_pin.sym} 1220 780 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1180 750 0 0 {name=l143 lab=dg}
C {lab_pin.sym} 1220 750 0 1 {name=l144 lab=vss}
T {iz1 output, (36 + t) units, each 1.5 reference units wide} -40 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M33 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l145 lab=iz1}
C {lab_pin.sym} 20 1050 0 1 {name=l146 lab=a1}
C {lab_pin.sym} -20 1020 0 0 {name=l147 lab=vcasn}
C {lab_pin.sym} 20 1020 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1020 0 0 {name=M34 L=0.15 W=0.75 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l149 lab=a1}
C {lab_pin.sym} 220 1050 0 1 {name=l150 lab=f1}
C {lab_pin.sym} 180 1020 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 220 1020 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1170 0 0 {name=M35 L=8 W=1.5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1140 0 1 {name=l153 lab=f1}
C {lab_pin.sym} 220 1200 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 180 1170 0 0 {name=l155 lab=dg}
C {lab_pin.sym} 220 1170 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1020 0 0 {name=M36 L=0.15 W=0.75 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l157 lab=a1}
C {lab_pin.sym} 420 1050 0 1 {name=l158 lab=s14}
C {lab_pin.sym} 380 1020 0 0 {name=l159 lab=t4}
C {lab_pin.sym} 420 1020 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1170 0 0 {name=M37 L=8 W=1.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1140 0 1 {name=l161 lab=s14}
C {lab_pin.sym} 420 1200 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 380 1170 0 0 {name=l163 lab=dg}
C {lab_pin.sym} 420 1170 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=M38 L=0.15 W=0.75 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l165 lab=a1}
C {lab_pin.sym} 620 1050 0 1 {name=l166 lab=s13}
C {lab_pin.sym} 580 1020 0 0 {name=l167 lab=t3}
C {lab_pin.sym} 620 1020 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1170 0 0 {name=M39 L=8 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1140 0 1 {name=l169 lab=s13}
C {lab_pin.sym} 620 1200 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 580 1170 0 0 {name=l171 lab=dg}
C {lab_pin.sym} 620 1170 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1020 0 0 {name=M40 L=0.15 W=0.75 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l173 lab=a1}
C {lab_pin.sym} 820 1050 0 1 {name=l174 lab=s12}
C {lab_pin.sym} 780 1020 0 0 {name=l175 lab=t2}
C {lab_pin.sym} 820 1020 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1170 0 0 {name=M41 L=8 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1140 0 1 {name=l177 lab=s12}
C {lab_pin.sym} 820 1200 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 780 1170 0 0 {name=l179 lab=dg}
C {lab_pin.sym} 820 1170 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1020 0 0 {name=M42 L=0.15 W=0.75 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=l181 lab=a1}
C {lab_pin.sym} 1020 1050 0 1 {name=l182 lab=s11}
C {lab_pin.sym} 980 1020 0 0 {name=l183 lab=t1}
C {lab_pin.sym} 1020 1020 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1170 0 0 {name=M43 L=8 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1140 0 1 {name=l185 lab=s11}
C {lab_pin.sym} 1020 1200 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 980 1170 0 0 {name=l187 lab=dg}
C {lab_pin.sym} 1020 1170 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=M44 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l189 lab=a1}
C {lab_pin.sym} 1220 1050 0 1 {name=l190 lab=s10}
C {lab_pin.sym} 1180 1020 0 0 {name=l191 lab=t0}
C {lab_pin.sym} 1220 1020 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1170 0 0 {name=M45 L=8 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1140 0 1 {name=l193 lab=s10}
C {lab_pin.sym} 1220 1200 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1180 1170 0 0 {name=l195 lab=dg}
C {lab_pin.sym} 1220 1170 0 1 {name=l196 lab=vss}
T {iz2 output to the damping cell G_2b, (36 + t) units, each 1.65 reference units wide.
The 10 % over the loop cells makes up for the servo's excess phase and holds Q near 0.707} -40 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M46 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l197 lab=iz2}
C {lab_pin.sym} 20 1470 0 1 {name=l198 lab=a2}
C {lab_pin.sym} -20 1440 0 0 {name=l199 lab=vcasn}
C {lab_pin.sym} 20 1440 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=M47 L=0.15 W=0.825 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 1 {name=l201 lab=a2}
C {lab_pin.sym} 220 1470 0 1 {name=l202 lab=f2}
C {lab_pin.sym} 180 1440 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 220 1440 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1590 0 0 {name=M48 L=8 W=1.65 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1560 0 1 {name=l205 lab=f2}
C {lab_pin.sym} 220 1620 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 180 1590 0 0 {name=l207 lab=dg}
C {lab_pin.sym} 220 1590 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=M49 L=0.15 W=0.825 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l209 lab=a2}
C {lab_pin.sym} 420 1470 0 1 {name=l210 lab=s24}
C {lab_pin.sym} 380 1440 0 0 {name=l211 lab=t4}
C {lab_pin.sym} 420 1440 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1590 0 0 {name=M50 L=8 W=1.65 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1560 0 1 {name=l213 lab=s24}
C {lab_pin.sym} 420 1620 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 380 1590 0 0 {name=l215 lab=dg}
C {lab_pin.sym} 420 1590 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=M51 L=0.15 W=0.825 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l217 lab=a2}
C {lab_pin.sym} 620 1470 0 1 {name=l218 lab=s23}
C {lab_pin.sym} 580 1440 0 0 {name=l219 lab=t3}
C {lab_pin.sym} 620 1440 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1590 0 0 {name=M52 L=8 W=1.65 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1560 0 1 {name=l221 lab=s23}
C {lab_pin.sym} 620 1620 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 580 1590 0 0 {name=l223 lab=dg}
C {lab_pin.sym} 620 1590 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=M53 L=0.15 W=0.825 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l225 lab=a2}
C {lab_pin.sym} 820 1470 0 1 {name=l226 lab=s22}
C {lab_pin.sym} 780 1440 0 0 {name=l227 lab=t2}
C {lab_pin.sym} 820 1440 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1590 0 0 {name=M54 L=8 W=1.65 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1560 0 1 {name=l229 lab=s22}
C {lab_pin.sym} 820 1620 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 780 1590 0 0 {name=l231 lab=dg}
C {lab_pin.sym} 820 1590 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1440 0 0 {name=M55 L=0.15 W=0.825 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l233 lab=a2}
C {lab_pin.sym} 1020 1470 0 1 {name=l234 lab=s21}
C {lab_pin.sym} 980 1440 0 0 {name=l235 lab=t1}
C {lab_pin.sym} 1020 1440 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1590 0 0 {name=M56 L=8 W=1.65 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1560 0 1 {name=l237 lab=s21}
C {lab_pin.sym} 1020 1620 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 980 1590 0 0 {name=l239 lab=dg}
C {lab_pin.sym} 1020 1590 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=M57 L=0.15 W=0.825 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l241 lab=a2}
C {lab_pin.sym} 1220 1470 0 1 {name=l242 lab=s20}
C {lab_pin.sym} 1180 1440 0 0 {name=l243 lab=t0}
C {lab_pin.sym} 1220 1440 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1590 0 0 {name=M58 L=8 W=1.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1560 0 1 {name=l245 lab=s20}
C {lab_pin.sym} 1220 1620 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1180 1590 0 0 {name=l247 lab=dg}
C {lab_pin.sym} 1220 1590 0 1 {name=l248 lab=vss}
T {iz3 output, (36 + t) units, each 1.5 reference units wide} -40 1760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=M59 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l249 lab=iz3}
C {lab_pin.sym} 20 1890 0 1 {name=l250 lab=a3}
C {lab_pin.sym} -20 1860 0 0 {name=l251 lab=vcasn}
C {lab_pin.sym} 20 1860 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1860 0 0 {name=M60 L=0.15 W=0.75 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l253 lab=a3}
C {lab_pin.sym} 220 1890 0 1 {name=l254 lab=f3}
C {lab_pin.sym} 180 1860 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 220 1860 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2010 0 0 {name=M61 L=8 W=1.5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1980 0 1 {name=l257 lab=f3}
C {lab_pin.sym} 220 2040 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 180 2010 0 0 {name=l259 lab=dg}
C {lab_pin.sym} 220 2010 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1860 0 0 {name=M62 L=0.15 W=0.75 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l261 lab=a3}
C {lab_pin.sym} 420 1890 0 1 {name=l262 lab=s34}
C {lab_pin.sym} 380 1860 0 0 {name=l263 lab=t4}
C {lab_pin.sym} 420 1860 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2010 0 0 {name=M63 L=8 W=1.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1980 0 1 {name=l265 lab=s34}
C {lab_pin.sym} 420 2040 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 380 2010 0 0 {name=l267 lab=dg}
C {lab_pin.sym} 420 2010 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1860 0 0 {name=M64 L=0.15 W=0.75 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l269 lab=a3}
C {lab_pin.sym} 620 1890 0 1 {name=l270 lab=s33}
C {lab_pin.sym} 580 1860 0 0 {name=l271 lab=t3}
C {lab_pin.sym} 620 1860 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2010 0 0 {name=M65 L=8 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1980 0 1 {name=l273 lab=s33}
C {lab_pin.sym} 620 2040 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 580 2010 0 0 {name=l275 lab=dg}
C {lab_pin.sym} 620 2010 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1860 0 0 {name=M66 L=0.15 W=0.75 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l277 lab=a3}
C {lab_pin.sym} 820 1890 0 1 {name=l278 lab=s32}
C {lab_pin.sym} 780 1860 0 0 {name=l279 lab=t2}
C {lab_pin.sym} 820 1860 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2010 0 0 {name=M67 L=8 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1980 0 1 {name=l281 lab=s32}
C {lab_pin.sym} 820 2040 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 780 2010 0 0 {name=l283 lab=dg}
C {lab_pin.sym} 820 2010 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1860 0 0 {name=M68 L=0.15 W=0.75 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l285 lab=a3}
C {lab_pin.sym} 1020 1890 0 1 {name=l286 lab=s31}
C {lab_pin.sym} 980 1860 0 0 {name=l287 lab=t1}
C {lab_pin.sym} 1020 1860 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2010 0 0 {name=M69 L=8 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1980 0 1 {name=l289 lab=s31}
C {lab_pin.sym} 1020 2040 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 980 2010 0 0 {name=l291 lab=dg}
C {lab_pin.sym} 1020 2010 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1860 0 0 {name=M70 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l293 lab=a3}
C {lab_pin.sym} 1220 1890 0 1 {name=l294 lab=s30}
C {lab_pin.sym} 1180 1860 0 0 {name=l295 lab=t0}
C {lab_pin.sym} 1220 1860 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2010 0 0 {name=M71 L=8 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1980 0 1 {name=l297 lab=s30}
C {lab_pin.sym} 1220 2040 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 1180 2010 0 0 {name=l299 lab=dg}
C {lab_pin.sym} 1220 2010 0 1 {name=l300 lab=vss}
T {Each switch is scaled with its units, so
every active unit sees the same Vds} 1440 600 0 0 0.2 0.2 {}
