v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=1}
B 5 -122.5 -42.5 -117.5 -37.5 {name=n1p dir=inout pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=n1n dir=inout pinnumber=3}
B 5 117.5 -42.5 122.5 -37.5 {name=n2p dir=inout pinnumber=4}
B 5 117.5 -2.5 122.5 2.5 {name=n2n dir=inout pinnumber=5}
B 5 -122.5 37.5 -117.5 42.5 {name=vinp dir=inout pinnumber=6}
B 5 117.5 37.5 122.5 42.5 {name=vinn dir=inout pinnumber=7}
T {vss} -10 60 0 0 0.2 0.2 {}
T {n1p} -95 -50 0 0 0.2 0.2 {}
T {n1n} -95 -10 0 0 0.2 0.2 {}
T {vinp} -95 30 0 0 0.2 0.2 {}
T {n2p} 95 -50 0 1 0.2 0.2 {}
T {n2n} 95 -10 0 1 0.2 0.2 {}
T {vinn} 95 30 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
