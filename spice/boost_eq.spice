* ---------------------------------------------------------------------------
* boost_eq.spice   Boost equalizer macro: core, DAC, bias, buffer
* ---------------------------------------------------------------------------

.subckt boost_eq vdd vss inp inn outp outn vcm iref
+ boost3 boost2 boost1 boost0 trim4 trim3 trim2 trim1 trim0

xbias vdd vss iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias

xcore vdd vss inp inn n1p n1n n2p n2n n1p n1n n2p n2n vb1 vb0 vcmref vcp
+ iz0 iz1 iz2 izg4 izg3 izg2 izg1 izg0 icm0 icm1 eq_biquad

* boost DAC beside the core: splits iz3 into the five group currents of G_1b
xdac  vdd vss iz3 izg4 izg3 izg2 izg1 izg0 boost3 boost2 boost1 boost0 eq_dac

* both buffer bias outputs feed the one follower mirror
xbuf  vdd vss n2p n2n outp outn ibuf eq_buf

* estimated wire loads: DAC to core, buffer
cwg4   izg4 vss 20f
cwg3   izg3 vss 20f
cwg2   izg2 vss 20f
cwg1   izg1 vss 20f
cwg0   izg0 vss 20f
cwoutp outp vss 50f
cwoutn outn vss 50f
cwibuf ibuf vss 20f
.ends boost_eq
