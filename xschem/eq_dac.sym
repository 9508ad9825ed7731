v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iz dir=in}
L 4 -100 40 -80 40 {}
T {iz} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=izg4 dir=out}
L 4 80 0 100 0 {}
T {izg4} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=izg3 dir=out}
L 4 80 20 100 20 {}
T {izg3} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=izg2 dir=out}
L 4 80 40 100 40 {}
T {izg2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=izg1 dir=out}
L 4 80 60 100 60 {}
T {izg1} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=izg0 dir=out}
L 4 80 80 100 80 {}
T {izg0} 75 74 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b3 dir=in}
L 4 -100 60 -80 60 {}
T {b3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=b2 dir=in}
L 4 -100 80 -80 80 {}
T {b2} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=b1 dir=in}
L 4 -100 100 -80 100 {}
T {b1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=b0 dir=in}
L 4 -100 120 -80 120 {}
T {b0} -75 114 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.2 0.2 {}
