..
   ---------------------------------------------------------------------------
   noise_3.rst   Input-referred noise, third attempt
   ---------------------------------------------------------------------------

Input-referred noise, attempt 3
===============================

Every transconductor device was widened by 1.25 at unchanged length, the Iz outputs scaled to match
and C1 and C2 raised to keep f0, so gm rose by a quarter. The sign-off run gave 52.5 nV/rtHz at tt,
60.1 at ss and 47.1 at ff, within the limit of 70 at every corner.
