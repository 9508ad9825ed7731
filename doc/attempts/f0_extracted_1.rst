..
   ---------------------------------------------------------------------------
   f0_extracted_1.rst   f0 and Q on the extracted core, first attempt
   ---------------------------------------------------------------------------

f0 and Q on the extracted core, attempt 1
=========================================

The first drawn core (eq_gmt 412 x 169 um, eq_gm and eq_gms 218 x 102 um, the core 420 x 847 um,
clean in DRC and LVS) was simulated on its merged extraction. The core bench at tt, mid trim and
code 0 gave f0 = 19.2 MHz and Q = 0.97, against 31.5 MHz and 0.73 on the schematics with no wire
loads. The trim bench at tt (`signoff sim signoff/boost.toml trim --corner tt`) found code 31,
the end of the range, with the corrected tone phase at -119 deg, and gave f0 = 24.5 MHz
(-18.2 %) and Q = 1.03 at the trim point, and -14.2 to -23.7 % over supply and temperature.

Runs of the core bench with one leaf cell at a time on its schematic (the others extracted, the
core's level as SPICE) split the loss. With every leaf extracted f0 was 21.0 MHz and Q 0.82. The
schematic eq_gmt gave 25.2 MHz (Q 0.92), eq_gms 23.3 MHz (Q 0.70), eq_caps 22.5 MHz (Q 0.85), eq_gm
20.2 MHz (Q 0.72) and eq_cmfb 21.3 MHz (Q 0.81). The core's own wiring took the remaining step from
21.0 to 19.2 MHz and from 0.82 to 0.97.

The extraction showed why. The servo net of each slice group of eq_gmt carried up to 302 fF of
wiring and its triode-drain nets up to 264 fF, against about 175 fF of gate capacitance on the
servo net that the servo was sized for, because the group nets ran the length of the array beside
vss shield tracks. In eq_gm the servo nets carried 132 fF. The triode-drain nodes sit at about the
inverse gm of a cascode, so a few hundred femtofarads put a pole near f0. At the core's level, n1p
had 466 fF to vss and 100 fF to n1n, and n2p 122 fF to vss, 71 fF to n2n and 32 fF to vb1.
