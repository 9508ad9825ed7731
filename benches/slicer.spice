* ---------------------------------------------------------------------------
* slicer.spice   StrongARM comparator with PMOS inputs for the eye bench
* ---------------------------------------------------------------------------

* Evaluates while clk is low and resets while clk is high. outp is high when
* inp was above inn at the last falling edge of clk, and the SR latch holds
* the decision through the next reset phase.
.subckt slicer vdd vss inp inn clk outp outn

* tail and input pair
Xtail tail clk  vdd  vdd sky130_fd_pr__pfet_01v8     L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
Xinp  dn   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.7  W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1
Xinn  dp   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.7  W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 m=1

* cross-coupled latch
Xlpn  xn   xp   dn   vdd sky130_fd_pr__pfet_01v8_lvt L=0.5  W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Xlpp  xp   xn   dp   vdd sky130_fd_pr__pfet_01v8_lvt L=0.5  W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
Xlnn  xn   xp   vss  vss sky130_fd_pr__nfet_01v8     L=0.3  W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Xlnp  xp   xn   vss  vss sky130_fd_pr__nfet_01v8     L=0.3  W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* reset to vss
Xrdn  dn   clk  vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xrdp  dp   clk  vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xrxn  xn   clk  vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xrxp  xp   clk  vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

* NOR latch, outp = nor(xn, outn)
Xap1  ap   xn   vdd  vdd sky130_fd_pr__pfet_01v8     L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Xap2  outp outn ap   vdd sky130_fd_pr__pfet_01v8     L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Xan1  outp xn   vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xan2  outp outn vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

* NOR latch, outn = nor(xp, outp)
Xbp1  bp   xp   vdd  vdd sky130_fd_pr__pfet_01v8     L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Xbp2  outn outp bp   vdd sky130_fd_pr__pfet_01v8     L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Xbn1  outn xp   vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Xbn2  outn outp vss  vss sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

.ends slicer
