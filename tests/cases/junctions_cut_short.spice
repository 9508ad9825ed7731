* A transistor line cut short before its bulk and model
.subckt junctions vss
xinside nda ng sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5 mult=16 m=16
.ends junctions
