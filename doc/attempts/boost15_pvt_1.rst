..
   ---------------------------------------------------------------------------
   boost15_pvt_1.rst   Boost at code 15 across supply, first attempt
   ---------------------------------------------------------------------------

Boost at code 15 across supply and temperature, attempt 1
=========================================================

Starting point: with each corner's trim code held, boost at code 15 read 13.63 dB at ff, -40 C,
1.98 V and 13.79 dB at ss, -40 C, 1.98 V (row boost15_pvt, limit 14 dB, full sign-off run). At the
high supply every cell's gm rises by 3.8 % (tt, 27 C) to 5.1 % (ff, -40 C) from 1.62 to 1.98 V at a
fixed Vb1 - Vb0, because the drains of the divider cascodes MC0 and MCI follow vdd while that of
the diode MC1 does not, so f0 rose by 5 to 6 % from the low supply to the high one.

Attempt: a res_high_po feed (RF, 805 kohm at tt) from vdd into Vb1 in eq_bias, with the string
shortened so that Vb1 - Vb0 at 1.8 V is unchanged. Vb1 - Vb0 then rises 5.8 % from 1.62 to 1.98 V
instead of 2 %. The trim bench was run at the twelve crossings on the extracted core with the
changed eq_bias (copies of the sign-off run's netlists, the bench's own steps).

The worst crossings are listed in the table below.

===========================  ==================  ==================
Crossing                     Before              With RF
===========================  ==================  ==================
ff, -40 C, 1.98 V            13.63 dB            13.86 dB
ss, -40 C, 1.98 V            13.79 dB            13.81 dB
tt, -40 C, 1.98 V            14.01 dB            14.05 dB
ss, 85 C, 1.98 V             14.02 dB            14.04 dB
f0 error, worst crossing     +32.6 %             +30.1 %
f0 error at tt, 27 C, 1.8 V  +24.7 % (code 16)   +26.4 % (code 17)
===========================  ==================  ==================

Result: the drift of f0 over the supply is gone at 27 C (gm within 0.5 % from 1.62 to 1.98 V),
the worst f0 over the crossings improves, and boost at code 15 gains up to 0.23 dB at 1.98 V. At
tt the tester now picks code 17, a quantization step that moves f0 at the trim point by 1.7 points.
The row still misses at ff and ss at -40 C and 1.98 V. The feed is kept (eq_bias, RF), with vb0's
diode widened to 1.75 um so that Vb0 and vcm stay where they were at 1.8 V; the clean-clone CI run
of commit 5fefa44 then reads 13.89 dB at ff and 14.06 dB at ss at -40 C and 1.98 V.
