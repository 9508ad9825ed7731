* ---------------------------------------------------------------------------
* macro_open.spice   Macro from its blocks, CMFB corrections left open
* ---------------------------------------------------------------------------
* The blocks of boost_eq wired as in the macro, except that the correction
* outputs of the two CMFB loops (c1p, c1n, c2p, c2n) are left for the deck to
* join to n1p, n1n, n2p and n2n, so that it can break either loop.
.include tb_env.spice

xbias vdd 0 iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xcore vdd 0 inp inn n1p n1n n2p n2n c1p c1n c2p c2n vb1 vb0 vcmref vcp
+ iz0 iz1 iz2 izg4 izg3 izg2 izg1 izg0 icm0 icm1 eq_biquad
xdac  vdd 0 iz3 izg4 izg3 izg2 izg1 izg0 boost3 boost2 boost1 boost0 eq_dac
xbuf  vdd 0 n2p n2n outp outn ibuf eq_buf

* wire loads at the macro level, as in boost_eq
cwg4   izg4   0 20f
cwg3   izg3   0 20f
cwg2   izg2   0 20f
cwg1   izg1   0 20f
cwg0   izg0   0 20f
cwoutp outp   0 50f
cwoutn outn   0 50f
cwibuf ibuf   0 20f
