..
   ---------------------------------------------------------------------------
   noise_2.rst   Input-referred noise, second attempt
   ---------------------------------------------------------------------------

Input-referred noise, attempt 2
===============================

Long sinks, a triode Vds of 130 mV, longer mirrors and Iz copies gave 60.6 nV/rtHz at tt and
72.3 at ss (noise bench, schematic, sign-off run at tt, ss and ff), still over the limit at ss.
