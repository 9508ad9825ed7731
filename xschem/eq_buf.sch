v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------
eq_buf.sch   Crossed source followers from n2 to the slicer
---------------------------------------------------------------} -200 -460 0 0 0.3 0.3 {}

T {ports} -200 -330 0 0 0.25 0.25 {}
C {iopin.sym} -180 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -180 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -180 -190 0 0 {name=p4 lab=inn}
C {opin.sym} -180 -160 0 0 {name=p5 lab=outp}
C {opin.sym} -180 -130 0 0 {name=p6 lab=outn}
C {ipin.sym} -180 -100 0 0 {name=p7 lab=ibias}

T {followers, outputs crossed} 160 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 -220 0 0 {name=M4 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -220 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 220 -190 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 220 -220 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 440 -220 0 0 {name=M5 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 460 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -220 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 460 -190 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 460 -220 0 1 {name=l8 lab=vss}
T {native 20/0.5 at 76 uA: Vgs of -0.2 to +0.05 V over the
corners, so the outputs stay 0.24 V above the sinks' Vdsat
while an NRZ edge moves n2 by 0.59 V (ff, -40 C, 1.62 V).
L 0.5 um, the shortest native, has the least body effect} 160 -170 0 0 0.2 0.2 {}

T {sinks, 3.6 times the diode, 76 uA each} 160 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1 L=1 W=16 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M2 L=1 W=14.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 180 40 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 220 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=M3 L=1 W=14.5 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 420 40 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 460 70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l20 lab=vss}
T {W/L 116 for 64 mV of Vdsat at ss. The sinks sit at the
0.91 V outputs, 0.29 V above the diode, which adds 3 % to
their width ratio. 3.6 times the diode holds the pair to
151 uA at tt. Diode W/L 32 at 20 uA} 160 90 0 0 0.2 0.2 {}
