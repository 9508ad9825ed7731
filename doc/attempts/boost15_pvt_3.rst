..
   ---------------------------------------------------------------------------
   boost15_pvt_3.rst   Boost at code 15 across supply, third attempt
   ---------------------------------------------------------------------------

Boost at code 15 across supply and temperature, attempt 3
=========================================================

Starting point: attempt 1 kept the supply feed RF; attempt 2 showed the DAC's compression.

Attempt: RF and the repaired eq_dac of attempt 2 together, run as in attempt 1.

===========================  ==================  ==================
Crossing                     RF alone            RF and DAC
===========================  ==================  ==================
ff, -40 C, 1.98 V            13.86 dB            13.69 dB
ss, -40 C, 1.98 V            13.81 dB            13.64 dB
tt, -40 C, 1.98 V            14.05 dB            13.86 dB
ss, 85 C, 1.98 V             14.04 dB            13.90 dB
ff, 85 C, 1.98 V (ff)        14.25 dB            14.14 dB
===========================  ==================  ==================

Result: four crossings miss, so the combination is left out.

Analysis: with the code held, what is left after RF is the cold drift of res_high_po (f0 1 to
2 % above the trim point at -40 C, about 0.13 dB of boost a percent) on a trim point whose own
boost at code 15 is only 14.0 to 14.3 dB at ss and ff. That margin is set by the pole, which the
tester leaves 25 to 28 % above 30 MHz (row f0_gap, attempts f0_gap_1 to _3), and by the tower
floorplan's wiring on n2 (design review, D3), worth about 0.9 dB of boost at code 15. A
temperature-compensated string current would need a reference the macro does not have, and Q
raised by a weaker G_2b would move it further from 0.707. The row stays open with its best
figure; the compact floorplan and the excess phase are its repairs.
