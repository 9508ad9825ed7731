v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
eq_caps   MIM integrating capacitors of the biquad
------------------------------------------------------------} -300 -700 0 0 0.3 0.3 {}
T {Ports} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=n1p}
C {iopin.sym} -300 -420 0 0 {name=p3 lab=n1n}
C {iopin.sym} -300 -380 0 0 {name=p4 lab=n2p}
C {iopin.sym} -300 -340 0 0 {name=p5 lab=n2n}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vinp}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=vinn}

T {Unit cell for both arrays is 10 x 10 um, 206 fF at tt} 0 -560 0 0 0.3 0.3 {}

T {C1 array, 8 x 8 with a dummy ring} 0 -480 0 0 0.3 0.3 {}
T {22 units, 4.53 pF per side: 20 with the bottom plate on vss,
2 on the common-mode damper m1.} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=n1p}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=20 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l3 lab=n1n}
C {lab_pin.sym} 200 -270 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=20 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 400 -270 0 1 {name=l6 lab=vss}
T {20 dummies} 440 -310 0 0 0.2 0.2 {}

T {C2 array, 6 x 6 with a dummy ring} 0 -160 0 0 0.3 0.3 {}
T {10 units, 2.06 pF per side. Bottom plate on the input
pin, so its substrate capacitance stays off n2.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 20 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {lab_pin.sym} 0 -10 0 1 {name=l7 lab=n2p}
C {lab_pin.sym} 0 50 0 1 {name=l8 lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 20 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=10 spiceprefix=X}
C {lab_pin.sym} 200 -10 0 1 {name=l9 lab=n2n}
C {lab_pin.sym} 200 50 0 1 {name=l10 lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 20 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=16 spiceprefix=X}
C {lab_pin.sym} 400 -10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 400 50 0 1 {name=l12 lab=vss}
T {16 dummies} 440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CD1 model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l900 lab=n1p}
C {lab_pin.sym} 600 -270 0 1 {name=l901 lab=m1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CD2 model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l902 lab=n1n}
C {lab_pin.sym} 800 -270 0 1 {name=l903 lab=m1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -300 0 0 {name=RD L=2.05 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l904 lab=m1}
C {lab_pin.sym} 1000 -270 0 1 {name=l905 lab=vss}
C {lab_pin.sym} 980 -300 0 0 {name=l906 lab=vss}
T {Common-mode damper of n1. Two C1 units a side (0.41 pF) return through m1 and RD,
3.0 kOhm at tt (2.7 to 3.2 over the corners), to vss. For the difference m1 is a virtual
ground, so C1 is unchanged; for the common mode each side sees 6 kOhm in series with
0.41 pF, 118 uS at 100 MHz rising to 167 uS, which keeps n1's conductance positive with
both CMFB loops open on the extracted core.} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 120 0 0 {name=RC2p W=2 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l910 lab=b2p}
C {lab_pin.sym} 0 150 0 1 {name=l911 lab=vinp}
C {sky130_fd_pr/res_generic_po.sym} 200 120 0 0 {name=RC2n W=2 L=4 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 90 0 1 {name=l912 lab=b2n}
C {lab_pin.sym} 200 150 0 1 {name=l913 lab=vinn}
T {99 ohm at tt (90 to 109 over the corners) between C2 and its pin, the common-mode damper
of n2: the pins are held by the source, so n2 sees 0.16 mS per side of common-mode
conductance at 100 MHz and 1.3 mS at 300 MHz. The C2 path gains a lead of 2.2 deg at 30 MHz.} 300 100 0 0 0.2 0.2 {}
