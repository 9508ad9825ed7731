..
   ---------------------------------------------------------------------------
   f0_extracted_3.rst   f0 and Q on the extracted core, third attempt
   ---------------------------------------------------------------------------

f0 and Q on the extracted core, attempt 3
=========================================

The extraction itself was wrong first. Magic writes a merged device as M = N with the junction
areas and perimeters of all N fingers, and ngspice multiplied them by N again (failure note 24):
n2p carried 521 um2 of drain area and n1p 313 um2, about 20 times what is drawn. With the areas
divided by N, the core bench at mid trim and code 0 gave f0 = 25.2 MHz and Q = 0.739 at tt,
20.4 MHz and 0.682 at ss, 31.2 MHz and 0.817 at ff (`signoff sim signoff/core.toml core`, same
layout as attempt 2). f0 was still about 20 % below the schematic's 31.5 MHz at tt, so the trim
range (0.69 to 1.29 of its mid value) could not reach 30 MHz at ss.

Two ways of raising f0 were tried on copies of that extraction. MIM units of 9 by 9 um (C1 and C2
0.81 times) made the core oscillate at 34 MHz in common mode (failure note 25), because the
cancelling mirror of every cell lags near f0. With the diode and sinks of that mirror at L = 0.5
instead of 0.8 um, 9 um units gave f0 = 28.8 MHz and Q = 0.806, and 8 um units 33.0 MHz and 0.846,
both steady; but smaller C2 against the same parasitic capacitance on n2 lowers the gain above
f0, so boost at code 15 fell to 14.8 and 12.3 dB at mid trim (tt) and K_z at code 15 rose.

The third attempt keeps the MIM arrays and raises gm instead: the trim DAC's output units went
from 1.25 to 1.5 reference units (1.375 to 1.65 for G_2b), so every cell's Iz is 1.2 times
higher at each trim code, with the mirror at L = 0.5. On the copy with these changes the core
bench at mid trim gave f0 = 30.1 MHz and Q = 0.780 at tt, 24.5 MHz and 0.760 at ss, 37.1 MHz and
0.803 at ff, and a 10 us transient at ff stayed steady. On the rebuilt layout (DRC and LVS clean),
the trim bench at tt (`signoff sim signoff/boost.toml trim --corner tt`) found code 14 and gave
f0 within -0.42 % at the trim point, -5.4 to +3.0 % over supply and temperature, Q = 0.770, boost
14.67 dB at code 15 and 2.21 dB at code 0. In the sign-off run that the README names, the trim
search settled at every corner (codes 14, 23 and 5 at tt, ss and ff), f0 after trim was within
-0.79 to -0.28 %, f0 over supply and temperature within -6.3 to +3.0 %, boost at code 15
14.37 to 15.71 dB, Q 0.739 to 0.811, and the noise, thd and eye rows were met. The shorter mirror
left two rows open (failure note 26).
