..
   ---------------------------------------------------------------------------
   offset_6.rst   Output offset, sixth attempt
   ---------------------------------------------------------------------------

Output offset, attempt 6
========================

Starting point: attempt 5 degenerated the cancelling mirrors of G_2a and eq_gmt by 0.1 V and cut
the offset sigma on the schematics from 14.2 to 10.2 mV, but the mirror's pole fell to 294 MHz and
the residue at 30 MHz left its band.

Attempt: half that degeneration, 14 kohm divided by the unit count (about 0.05 V at tt), on a copy
of the schematics' netlists, with the same seeds.

The results are listed in the table below (offset bench on the schematics at tt, 30 samples;
alpha and cmadmit benches on the schematics at tt, ss and ff).

==================================  ==================  ==================
Figure                              Schematics          With 0.05 V
                                                        degeneration
==================================  ==================  ==================
Offset, 3 sigma band                -38.0 to +47.0 mV   -30.6 to +37.8 mV
Offset, sigma                       14.2 mV             11.4 mV
alpha_mirror_pole, least            422 MHz (tt)        357 MHz (ff)
alpha_residue, worst                -0.0078 (tt)        -0.032 (ss, missed)
cm_conductance, least               12.5 uS (tt)        10.1 uS (ff)
cm_capacitance, least               1107 fF (tt)        482 fF (ff)
==================================  ==================  ==================

The sigma fell by a fifth, which applied to the extracted core's 10.6 mV would meet the offset
row, but the in-phase residue at 30 MHz missed its band at ss by 0.002, and the resistors of 80
slice units and 88 units of G_2a are not drawn. The attempt was not kept.

Analysis: the largest terms of the offset are the cancelling sinks, the servo and leg PMOS and the
input triode devices of G_2a and eq_gmt, and the buffer's followers (attempt 5, section 2). Each
of the first three is tied to a dynamic row: the mirror's pole and residue at 30 MHz, the servo's
margin and excess phase (attempt 4), and the capacitance of n1 and n2. Degeneration of the
cancelling mirror by about 0.05 V, with the residue at 30 MHz recentred by its counts, is the
candidate that the remaining rows allow; it changes the drawn cells and is left for their next
drawing, together with the interdigitated triode devices that the review of the drawn core asks
for (D8). The row stays in the pending list with its best figure on the extracted core.
