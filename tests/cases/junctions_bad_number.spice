* A transistor line with a damaged drain perimeter
.subckt junctions vss
xinside nda ng nsa vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.2.9 as=0.29 ps=2.58 w=1 l=0.5 mult=16 m=16
.ends junctions
