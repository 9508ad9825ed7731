..
   ---------------------------------------------------------------------------
   f0_extracted_2.rst   f0 and Q on the extracted core, second attempt
   ---------------------------------------------------------------------------

f0 and Q on the extracted core, attempt 2
=========================================

The sensitive nets of the transconductors were redrawn. In eq_gmt the group tracks were split into
three bands (p rows, n rows and the nets that cross), the sensitive runs moved to 0.3 um met3 tracks
at a 2.4 um pitch, and the shield tracks were removed. The servo net of the largest group fell from
302 to 147 fF, its triode-drain net from 264 to 123 fF and the output from 310 to 124 fF. In eq_gm
the servo devices moved beside the axis and the quiet nets got minimum-width tracks with free
neighbouring slots, which took the servo nets from 132 to 76 fF (38 fF of that is the devices' own
gate poly and contacts) and the drain nets from 98 to 49 fF.

The core bench at tt then gave f0 = 20.7 MHz and Q = 1.11 with the new eq_gmt alone, and
f0 = 21.2 MHz and Q = 1.07 with both cells. Less excess phase in G_1b raised Q, because the lag of
G_1b had damped the poles, while the loop cells' lag is what raises it. f0 stays about a third
below the schematic's, out of reach of the trim range (Iz from 36 to 67 units, f0 within about
0.7 to 1.3 times its mid value).

A third attempt has to move the circuit rather than the wiring. The transconductance of every cell
is B Iz / (Vb1 - Vb0), so a smaller Vb1 - Vb0 (the divider of eq_bias) would raise f0 at no extra
current, and more damping in G_2b would bring Q back; three core bench runs of that kind (the
divider at 1/1.5 and 1/1.33 of its length, G_2b at 1.12 and 1.4 times Iz) were stopped unfinished
after 10 to 15 minutes each and gave no figure.
