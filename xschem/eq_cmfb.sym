v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in pinnumber=3}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in pinnumber=4}
B 5 117.5 -22.5 122.5 -17.5 {name=cmp dir=out pinnumber=5}
B 5 117.5 17.5 122.5 22.5 {name=cmn dir=out pinnumber=6}
B 5 -122.5 17.5 -117.5 22.5 {name=vcm dir=in pinnumber=7}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=in pinnumber=8}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {inp} -95 -70 0 0 0.2 0.2 {}
T {inn} -95 -30 0 0 0.2 0.2 {}
T {vcm} -95 10 0 0 0.2 0.2 {}
T {ibias} -95 50 0 0 0.2 0.2 {}
T {cmp} 95 -30 0 1 0.2 0.2 {}
T {cmn} 95 10 0 1 0.2 0.2 {}
T {@symname} -40 -135 0 0 0.2 0.2 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
