..
   ---------------------------------------------------------------------------
   boost15_pvt_2.rst   Boost at code 15 across supply, second attempt
   ---------------------------------------------------------------------------

Boost at code 15 across supply and temperature, attempt 2
=========================================================

Starting point: attempt 1. The DC gain at code 0 of the extracted macro moved from 0.75 to 0.87
between 1.62 and 1.98 V at ss and -40 C, which pointed at eq_gmt's current. In eq_dac the output
cascodes stand on the reference's full Vgs and the series PMOS switch has its source at the slice
pin (about 0.59 V there), so at trim 31 the cascode of group 4 had 2 mV of drain voltage and each
output gave 0.83 of its share of iz (op runs of eq_bias, eq_dac and eq_gmt at ss, -40 C, 1.62 V).
K_z then falls at the low supply and in the cold, and boost at code 15 rises there.

Attempt: eq_dac with a wide-swing reference (the reference cascode's drain drives the unit gates,
the cascode gate from iz/4 in a 1.5/4 um diode) and each group switched at its cascode gate, so no
switch lies in the output path. Every output then stays in saturation with 90 to 180 mV to spare,
and its share of iz is 0.998 to 1.037 over tt, ss and ff, trims 0 and 31. The trim bench was run at
the twelve crossings as in attempt 1, without RF.

===========================  ==================  ==================
Crossing                     Before              Repaired DAC
===========================  ==================  ==================
ff, -40 C, 1.98 V            13.63 dB            13.46 dB
ss, -40 C, 1.98 V            13.79 dB            13.63 dB
tt, -40 C, 1.98 V            14.01 dB            13.82 dB
ff, 85 C, 1.98 V (ff)        14.09 dB            13.97 dB
ss, -40 C, 1.62 V (ss)       15.40 dB            14.50 dB
===========================  ==================  ==================

Result: the repaired DAC takes up to 0.9 dB from the boost at 1.62 V and -40 C, where the compressed
DAC had raised it, and 0.1 to 0.2 dB elsewhere, because its outputs now give slightly more than
their share. It makes the row worse and, alone, takes boost15 at the ff corner below 14 dB, so it
is left out. The DAC's compliance stands in the pending list (failure note 41).
