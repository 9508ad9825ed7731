* ---------------------------------------------------------------------------
* cell_env.spice   Bias, DAC and driven inputs for single-cell benches
* ---------------------------------------------------------------------------
* Nodes for the deck around it: inp, inn (driven at vcm plus vd and vc),
* vcmo (a copy of vcm to hold outputs at), vb1, vb0, vcp, iz0..iz2 and izg4..izg0.
* Parameters: trimlevel (0 or 1 sets all five trim bits), code.

* ---------------------------------------------------------------------------
* Bias and codes
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}
iiref   0 iref 20u
riref   iref 0 20meg

.param trimlevel = 0
.param code = 0
.param bit0 = 'floor(code/1)-2*floor(code/2)'
.param bit1 = 'floor(code/2)-2*floor(code/4)'
.param bit2 = 'floor(code/4)-2*floor(code/8)'
.param bit3 = 'floor(code/8)-2*floor(code/16)'
vtrim trimd 0 {vdd*trimlevel}
rtrim trimd trim 1k
vb3 b3 0 {vdd*bit3}
vb2 b2 0 {vdd*bit2}
vb1 b1 0 {vdd*bit1}
vb0 b0 0 {vdd*bit0}

xbias vdd 0 iref trim trim trim trim trim vb1 vb0 vcm vcmpin vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xdac  vdd 0 iz3 izg4 izg3 izg2 izg1 izg0 b3 b2 b1 b0 eq_dac

* the unused bias outputs see the CMFB and buffer mirrors of the macro
xcm1 icm1 icm1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xcm0 icm0 icm0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 mult=2 m=2

* ---------------------------------------------------------------------------
* Inputs at vcm plus a difference (vd) and a common mode (vc)
* ---------------------------------------------------------------------------
vd dd 0 dc 0 ac 0
vc cc 0 dc 0 ac 0
* Inputs and outputs ride on copies of vcm, so that neither the cells' input
* capacitance nor their output currents load the bias string.
evcm vcmo 0 vcm 0 1
ecm  cmx vcmo cc 0 1
einp inp cmx dd 0 0.5
einn inn cmx dd 0 -0.5

