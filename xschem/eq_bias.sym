v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 -80 220 80 220 {}
L 4 -80 -240 -80 220 {}
L 4 80 -240 80 220 {}
L 4 -100 -220 -80 -220 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=vdd dir=inout}
T {vdd} -75 -226 0 0 0.2 0.2 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=vss dir=inout}
T {vss} -75 -206 0 0 0.2 0.2 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=iref dir=in}
T {iref} -75 -186 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=t4 dir=in}
T {t4} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=t3 dir=in}
T {t3} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=t2 dir=in}
T {t2} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=t1 dir=in}
T {t1} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=t0 dir=in}
T {t0} -75 -86 0 0 0.2 0.2 {}
L 4 80 -220 100 -220 {}
B 5 97.5 -222.5 102.5 -217.5 {name=vb1 dir=out}
T {vb1} 75 -226 0 1 0.2 0.2 {}
L 4 80 -200 100 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=vb0 dir=out}
T {vb0} 75 -206 0 1 0.2 0.2 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=vcm dir=out}
T {vcm} 75 -186 0 1 0.2 0.2 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=vcmpin dir=out}
T {vcmpin} 75 -166 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vcp dir=out}
T {vcp} 75 -146 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=iz3 dir=out}
T {iz3} 75 -126 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=iz2 dir=out}
T {iz2} 75 -106 0 1 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=iz1 dir=out}
T {iz1} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=iz0 dir=out}
T {iz0} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=icm1 dir=out}
T {icm1} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=icm0 dir=out}
T {icm0} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibuf1 dir=out}
T {ibuf1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ibuf0 dir=out}
T {ibuf0} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 160 0 0 0.25 0.25 {}
T {@name} 80 -260 0 1 0.2 0.2 {}
