* ---------------------------------------------------------------------------
* eq_biquad.spice   Biquad core: transconductors, DAC, CMFB, capacitors
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Integrators without their CMFB loops
* ---------------------------------------------------------------------------
* Crossed outputs invert the difference signal:
*   n1 = -(gm4 vin + gmax v2) / (s C1),   n2: s C2 (v2 - vin) = gmax (v1 - v2)
.subckt eq_integrators vdd vss inp inn n1p n1n n2p n2n vb1 vb0 vcp iz2a iz1a iz2b izdac b3 b2 b1 b0

* input, tunable, crossed into n1
xgm4  vdd vss inp inn n1n n1p vb1 vb0 izg4 izg3 izg2 izg1 izg0 vcp eq_gmt
xdac  vdd vss izdac izg4 izg3 izg2 izg1 izg0 b3 b2 b1 b0 eq_dac

* loop cells. G_1a sinks less than it sources on common mode, so the
* n1-n2 common-mode loop through G_1a and G_2a has negative gain.
xg2a  vdd vss n2p n2n n1n n1p vb1 vb0 iz2a vcp eq_gm
xg1a  vdd vss n1p n1n n2p n2n vb1 vb0 iz1a vcp eq_gms
xg2b  vdd vss n2p n2n n2n n2p vb1 vb0 iz2b vcp eq_gm

xcaps vss n1p n1n n2p n2n inp inn eq_caps

* estimated wire loads
cwn1p n1p  vss 40f
cwn1n n1n  vss 40f
cwn2p n2p  vss 40f
cwn2n n2n  vss 40f
cwinp inp  vss 30f
cwinn inn  vss 30f
cwvb1 vb1  vss 60f
cwvb0 vb0  vss 60f
cwvcp vcp  vss 60f
cwg4  izg4 vss 20f
cwg3  izg3 vss 20f
cwg2  izg2 vss 20f
cwg1  izg1 vss 20f
cwg0  izg0 vss 20f
.ends eq_integrators

* ---------------------------------------------------------------------------
* Core with one CMFB loop on each integrator node
* ---------------------------------------------------------------------------
.subckt eq_biquad vdd vss inp inn n2p n2n vb1 vb0 vcm vcp iz2a iz1a iz2b izdac icm1 icm2 b3 b2 b1 b0
xint  vdd vss inp inn n1p n1n n2p n2n vb1 vb0 vcp iz2a iz1a iz2b izdac b3 b2 b1 b0 eq_integrators
xcm1  vdd vss n1p n1n n1p n1n vcm icm1 eq_cmfb
xcm2  vdd vss n2p n2n n2p n2n vcm icm2 eq_cmfb
cwvcm vcm vss 40f
.ends eq_biquad
