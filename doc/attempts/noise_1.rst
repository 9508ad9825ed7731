..
   ---------------------------------------------------------------------------
   noise_1.rst   Input-referred noise, first attempt
   ---------------------------------------------------------------------------

Input-referred noise, attempt 1
===============================

The first transistor cut gave 77.7 nV/rtHz at 10 MHz at tt (noise bench, schematic) against the
limit of 70. The cancelling sinks, the input triode with its cascode and mirror copy, and the
servo PMOS were the main sources.
