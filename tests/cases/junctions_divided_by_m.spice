* Two drawn nfets of 16 fingers. xinside carries per-finger junctions: drain on a strip between
* two gates (0.145 um2 and 1.29 um a finger), source on an end strip (0.29 um2, 2.58 um).
* xdivided carries a finger's share divided by M once more, as the extraction once wrote it.
.subckt junctions vss
xinside nda ng nsa vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5 mult=16 m=16
xdivided ndb ng nsb vss sky130_fd_pr__nfet_01v8 ad=0.0090625 pd=0.080625 as=0.0090625 ps=0.080625 w=1 l=0.5 mult=16 m=16
.ends junctions
