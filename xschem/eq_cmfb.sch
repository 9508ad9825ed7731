v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
eq_cmfb   Resistive-sensing common-mode feedback
------------------------------------------------------------} -300 -1000 0 0 0.3 0.3 {}
T {Ports} -300 -860 0 0 0.3 0.3 {}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -640 0 0 {name=p5 lab=cmp}
C {opin.sym} -300 -600 0 0 {name=p6 lab=cmn}
C {ipin.sym} -300 -560 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 -520 0 0 {name=p8 lab=ibias}

T {Sensing string} -60 -720 0 0 0.3 0.3 {}
T {4 x 151 kohm per side. 0.6 Mohm costs
1.7 uS of differential loading} -60 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=R1 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=senp1}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=R2 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -510 0 1 {name=l4 lab=senp1}
C {lab_pin.sym} 0 -450 0 1 {name=l5 lab=senp2}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -360 0 0 {name=R3 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -390 0 1 {name=l7 lab=senp2}
C {lab_pin.sym} 0 -330 0 1 {name=l8 lab=senp3}
C {lab_pin.sym} -20 -360 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=R4 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -270 0 1 {name=l10 lab=senp3}
C {lab_pin.sym} 0 -210 0 1 {name=l11 lab=mid}
C {lab_pin.sym} -20 -240 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -600 0 0 {name=R5 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 300 -570 0 1 {name=l14 lab=senn1}
C {lab_pin.sym} 280 -600 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -480 0 0 {name=R6 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -510 0 1 {name=l16 lab=senn1}
C {lab_pin.sym} 300 -450 0 1 {name=l17 lab=senn2}
C {lab_pin.sym} 280 -480 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -360 0 0 {name=R7 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -390 0 1 {name=l19 lab=senn2}
C {lab_pin.sym} 300 -330 0 1 {name=l20 lab=senn3}
C {lab_pin.sym} 280 -360 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -240 0 0 {name=R8 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -270 0 1 {name=l22 lab=senn3}
C {lab_pin.sym} 300 -210 0 1 {name=l23 lab=mid}
C {lab_pin.sym} 280 -240 0 0 {name=l24 lab=vss}

T {Feedforward across the string} 100 -150 0 0 0.3 0.3 {}
T {76 fF each, cancels the pole of the string
ends and the OTA gate at mid. Bottom plate
on the node side keeps mid light.} 100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -420 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -450 0 1 {name=l25 lab=mid}
C {lab_pin.sym} 150 -390 0 1 {name=l26 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -420 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -450 0 1 {name=l27 lab=mid}
C {lab_pin.sym} 450 -390 0 1 {name=l28 lab=inn}

T {Bias mirror} 640 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=vss}
T {0.1 V Vdsat at 10 uA} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -30 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 930 0 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 970 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 970 0 0 1 {name=l36 lab=vss}
T {5 uA tail, 0.19 V of Vds at tt} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=vcasc}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vss}
T {5 uA into the cascode bias} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=M4 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 -470 0 1 {name=l42 lab=vcasc}
C {lab_pin.sym} 1180 -500 0 0 {name=l43 lab=vcasc}
C {lab_pin.sym} 1220 -500 0 1 {name=l44 lab=vdd}
T {Weak lvt diode at 5 uA, vcasc = vdd - 1.3 V,
leaves 0.4 V across M9 and M10 at ss} 1260 -580 0 0 0.2 0.2 {}

T {Five-transistor OTA} 640 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -250 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 680 -250 0 0 {name=l46 lab=mid}
C {lab_pin.sym} 720 -220 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 720 -250 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -250 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -280 0 1 {name=l49 lab=gate}
C {lab_pin.sym} 930 -250 0 0 {name=l50 lab=vcm}
C {lab_pin.sym} 970 -220 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 970 -250 0 1 {name=l52 lab=vss}
T {Low Vt keeps the tail in saturation.
2/2 halves the input offset against 1/1,
which sets the common mode under mismatch} 1010 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 -470 0 1 {name=l54 lab=mirror}
C {lab_pin.sym} 680 -500 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 720 -500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -500 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 970 -470 0 1 {name=l58 lab=gate}
C {lab_pin.sym} 930 -500 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 970 -500 0 1 {name=l60 lab=vdd}
T {Same W/L as the source unit at twice the
length, for twice the OTA gain. Low Vt keeps
the OTA output above the tail at ss, -40 C} 760 -620 0 0 0.2 0.2 {}

T {Correction sources} 1400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -500 0 0 {name=M9 L=0.5 W=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -530 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1470 -470 0 1 {name=l62 lab=srcp}
C {lab_pin.sym} 1430 -500 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 1470 -500 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -500 0 0 {name=M10 L=0.5 W=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1720 -470 0 1 {name=l66 lab=srcn}
C {lab_pin.sym} 1680 -500 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 1720 -500 0 1 {name=l68 lab=vdd}
T {12 x M8, 30 uA per side at balance, equal
to the fixed sinks, so each output nets zero
at balance. Small gate area keeps the pole
of R9 far above crossover} 1510 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -250 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -280 0 1 {name=l69 lab=srcp}
C {lab_pin.sym} 1470 -220 0 1 {name=l70 lab=cmp}
C {lab_pin.sym} 1430 -250 0 0 {name=l71 lab=vcasc}
C {lab_pin.sym} 1470 -250 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -250 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 1 {name=l73 lab=srcn}
C {lab_pin.sym} 1720 -220 0 1 {name=l74 lab=cmn}
C {lab_pin.sym} 1680 -250 0 0 {name=l75 lab=vcasc}
C {lab_pin.sym} 1720 -250 0 1 {name=l76 lab=vdd}
T {Cascodes hold the source output
conductance near 0.2 uS} 1510 -180 0 0 0.2 0.2 {}

T {Lead-lag at the OTA output} 1900 -700 0 0 0.3 0.3 {}
T {High DC gain holds the common mode, and
above the 1 MHz zero the OTA output
resistance is R9 alone, so each loop
crosses with one integrator} 1900 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 -500 0 0 {name=R9 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1950 -530 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 1950 -470 0 1 {name=l78 lab=lag}
C {lab_pin.sym} 1930 -500 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -500 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2150 -530 0 1 {name=l80 lab=lag}
C {lab_pin.sym} 2150 -470 0 1 {name=l81 lab=vdd}
T {3.6 pF returned to vdd, the reference of
the PMOS gates. With R9 halved for the doubled
sources the zero sits near 1 MHz, well below
the 7 to 19 MHz crossovers} 2190 -470 0 0 0.2 0.2 {}

T {Fixed sinks} 1400 100 0 0 0.3 0.3 {}
T {6 x M2, 30 uA per side. With the sources they
make a correction that can source and sink, so
no node can latch with its sources cut off} 1400 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 0 0 0 {name=M13 L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 1 {name=l82 lab=cmp}
C {lab_pin.sym} 1430 0 0 0 {name=l83 lab=ibias}
C {lab_pin.sym} 1470 30 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1470 0 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M14 L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l86 lab=cmn}
C {lab_pin.sym} 1680 0 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 1720 30 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l89 lab=vss}
