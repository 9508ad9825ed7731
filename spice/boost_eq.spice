* ---------------------------------------------------------------------------
* boost_eq.spice   Boost equalizer macro: core, bias, buffer
* ---------------------------------------------------------------------------
.include eq_biquad.spice

.subckt boost_eq vdd vss inp inn outp outn vcm iref
+ boost3 boost2 boost1 boost0 trim4 trim3 trim2 trim1 trim0

xbias vdd vss iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias

xcore vdd vss inp inn n2p n2n vb1 vb0 vcmref vcp iz0 iz1 iz2 iz3 icm0 icm1
+ boost3 boost2 boost1 boost0 eq_biquad

* both buffer bias outputs feed the one follower mirror
xbuf  vdd vss n2p n2n outp outn ibuf eq_buf

* estimated wire loads
cwoutp outp vss 50f
cwoutn outn vss 50f
cwibuf ibuf vss 20f
.ends boost_eq
