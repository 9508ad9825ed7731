..
   ---------------------------------------------------------------------------
   offset_3.rst   Output offset, third attempt
   ---------------------------------------------------------------------------

Output offset, attempt 3
========================

With every transconductor device widened by 1.25 (for noise) and every operating point taken from a
power-up transient, the offset bench (30 samples at tt, schematic, sign-off run) gave a 3 sigma band
of -284 to +259 mV. Sample 29 powered up in a wrong state at -489 mV. The other 29 samples have a
sigma of about 10 mV, which alone would still give a 3 sigma of about 31 mV. The row stays missed
until the servo and leg devices are redesigned and the power-up state under mismatch is found.
