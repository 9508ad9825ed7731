* ---------------------------------------------------------------------------
* eq_biquad.spice   Biquad core: transconductors, CMFB loops, capacitors
* ---------------------------------------------------------------------------
* The core is the drawn block (layout/eq_biquad.tcl), so its wiring comes from
* the extraction and this level holds no estimated wire loads. The boost DAC
* stays at the macro level and feeds the five group currents izg4 to izg0 of G_1b.
*
* Crossed outputs invert the difference signal:
*   n1 = -(gm4 vin + gmax v2) / (s C1),   n2: s C2 (v2 - vin) = gmax (v1 - v2)
*
* The correction outputs of the two CMFB loops are pins of their own (c1p, c1n,
* c2p, c2n), which the macro joins to n1 and n2. A bench can so break each
* common-mode loop at the core's pins, on the extracted core too.
.subckt eq_biquad vdd vss inp inn n1p n1n n2p n2n c1p c1n c2p c2n vb1 vb0 vcm vcp
+ iz2a iz1a iz2b izg4 izg3 izg2 izg1 izg0 icm1 icm2

* input, tunable, crossed into n1
xgm4  vdd vss inp inn n1n n1p vb1 vb0 izg4 izg3 izg2 izg1 izg0 vcp eq_gmt

* loop cells. G_1a sinks less than it sources on common mode, so the
* n1-n2 common-mode loop through G_1a and G_2a has negative gain.
xg2a  vdd vss n2p n2n n1n n1p vb1 vb0 iz2a vcp eq_gm
xg1a  vdd vss n1p n1n n2p n2n vb1 vb0 iz1a vcp eq_gms
xg2b  vdd vss n2p n2n n2n n2p vb1 vb0 iz2b vcp eq_gmb

xcaps vss n1p n1n n2p n2n inp inn eq_caps

* common-mode loops: sense the integrator node, correct through c1 and c2
xcm1  vdd vss n1p n1n c1p c1n vcm icm1 eq_cmfb
xcm2  vdd vss n2p n2n c2p c2n vcm icm2 eq_cmfb

.ends eq_biquad
