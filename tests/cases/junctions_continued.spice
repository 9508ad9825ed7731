* A pfet of 8 fingers continued over two lines: drain on a strip between two gates, source at an end
.subckt junctions vdd
xcontinued nd ng ns vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
+ ad=181.25m pd=1.54 as=0.3625 ps=3.08 mult=8 m=8
.ends junctions
