v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iz}
C {opin.sym} -400 120 0 0 {name=p4 lab=izg4}
C {opin.sym} -400 160 0 0 {name=p5 lab=izg3}
C {opin.sym} -400 200 0 0 {name=p6 lab=izg2}
C {opin.sym} -400 240 0 0 {name=p7 lab=izg1}
C {opin.sym} -400 280 0 0 {name=p8 lab=izg0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b1}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b0}
T {eq_dac   Binary-mirror current DAC for eq_gmt} -400 -300 0 0 0.5 0.5 {}
T {Input diode and reference} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iz}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iz}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input diode and its copy, long for a 1:1 ratio} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPR L=2 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=iz}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=ncas}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MRC L=0.5 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l9 lab=ncas}
C {lab_pin.sym} 420 170 0 1 {name=l10 lab=ncas}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=ngate}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
T {cascode diode holds every unit at the reference Vds} 490 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=MR L=4 W=2.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 420 320 0 1 {name=l14 lab=ngate}
C {lab_pin.sym} 420 380 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=l16 lab=vss}
T {unit mirror, 1/16 of iz, long for matching} 490 340 0 0 0.2 0.2 {}
T {Binary outputs} 1000 -150 0 0 0.3 0.3 {}
T {each group repeats the reference unit and its cascode n times (1, 1, 2, 4, 8), so every output runs at the reference current density} 1000 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MSW0 L=0.35 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=izg0}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=c0}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=izg0}
T {series switch, on at b low, one unit per mirror unit for an equal small drop} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MC0 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l21 lab=ncas}
C {lab_pin.sym} 1020 170 0 1 {name=l22 lab=c0}
C {lab_pin.sym} 1020 230 0 1 {name=l23 lab=u0}
C {lab_pin.sym} 1020 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 350 0 0 {name=MU0 L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 350 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 1020 320 0 1 {name=l26 lab=u0}
C {lab_pin.sym} 1020 380 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MSW1 L=0.35 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=b0}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 lab=izg1}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=izg1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MC1 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l33 lab=ncas}
C {lab_pin.sym} 1420 170 0 1 {name=l34 lab=c1}
C {lab_pin.sym} 1420 230 0 1 {name=l35 lab=u1}
C {lab_pin.sym} 1420 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 350 0 0 {name=MU1 L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} 1420 320 0 1 {name=l38 lab=u1}
C {lab_pin.sym} 1420 380 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 350 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MSW2 L=0.35 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 1820 -30 0 1 {name=l42 lab=izg2}
C {lab_pin.sym} 1820 30 0 1 {name=l43 lab=c2}
C {lab_pin.sym} 1820 0 0 1 {name=l44 lab=izg2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MC2 L=0.5 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l45 lab=ncas}
C {lab_pin.sym} 1820 170 0 1 {name=l46 lab=c2}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=u2}
C {lab_pin.sym} 1820 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 350 0 0 {name=MU2 L=4 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 350 0 0 {name=l49 lab=ngate}
C {lab_pin.sym} 1820 320 0 1 {name=l50 lab=u2}
C {lab_pin.sym} 1820 380 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MSW3 L=0.35 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 2220 -30 0 1 {name=l54 lab=izg3}
C {lab_pin.sym} 2220 30 0 1 {name=l55 lab=c3}
C {lab_pin.sym} 2220 0 0 1 {name=l56 lab=izg3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MC3 L=0.5 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l57 lab=ncas}
C {lab_pin.sym} 2220 170 0 1 {name=l58 lab=c3}
C {lab_pin.sym} 2220 230 0 1 {name=l59 lab=u3}
C {lab_pin.sym} 2220 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 350 0 0 {name=MU3 L=4 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 350 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 2220 320 0 1 {name=l62 lab=u3}
C {lab_pin.sym} 2220 380 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2220 350 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MSW4 L=0.35 W=2.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l65 lab=b3}
C {lab_pin.sym} 2620 -30 0 1 {name=l66 lab=izg4}
C {lab_pin.sym} 2620 30 0 1 {name=l67 lab=c4}
C {lab_pin.sym} 2620 0 0 1 {name=l68 lab=izg4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MC4 L=0.5 W=2.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l69 lab=ncas}
C {lab_pin.sym} 2620 170 0 1 {name=l70 lab=c4}
C {lab_pin.sym} 2620 230 0 1 {name=l71 lab=u4}
C {lab_pin.sym} 2620 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 350 0 0 {name=MU4 L=4 W=2.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 350 0 0 {name=l73 lab=ngate}
C {lab_pin.sym} 2620 320 0 1 {name=l74 lab=u4}
C {lab_pin.sym} 2620 380 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2620 350 0 1 {name=l76 lab=vss}
