..
   ---------------------------------------------------------------------------
   f0_gap_2.rst   Tester's point against the fitted pole, second attempt
   ---------------------------------------------------------------------------

Tester's point against the fitted pole, attempt 2
=================================================

Starting point: attempt 1 (lead capacitors into the triode drains) cancelled the cells' phase at
30 MHz but cut the slice servo's margin to 37 deg at ff and trim 31.

Attempt: the same lead capacitors with a slower servo (its compensation raised) and a resistor
in series with each lead capacitor, so that the lead zero sits near f0 and the servo keeps its
margin.

Result: the servo's margin came back to 62 deg, but the cells' gm then rose with frequency, by
15 % at 30 MHz and 40 % at 60 MHz against its low-frequency value, because one zero cannot cancel
the two closed-loop poles of the servo. The fitted poles of the core moved to 58 MHz with a
negative delay, which is what made the first pole fit unsound (failure note 29). The attempt was
taken out. Failure note 30.
