..
   ---------------------------------------------------------------------------
   f0_gap_3.rst   Tester's point against the fitted pole, third attempt
   ---------------------------------------------------------------------------

Tester's point against the fitted pole, attempt 3
=================================================

Starting point: attempts 1 and 2 put the lead into the cells and broke either the servo's margin
or the cells' flat gm. This attempt leaves the cells alone and puts the lead at the integrator.

Attempt: a resistor R in series with C2 between its bottom plates and the biquad's input pins,
whose zero at 1/(2 pi R C2) leads the phase of the n2 integrator. Each value was run on copies of
the schematics with the trim bench's own steps: the tester's phase search at the corner, then at
the code it picked, the pole fit of the n1-current response and the -90 deg point of the pins
response (scratch bench on the cell netlists of the trim bench, tt, ss and ff at 1.8 V and 27 C).

================  ================  ================  ================
R (ohm)           gap at tt (%)     gap at ss (%)     gap at ff (%)
================  ================  ================  ================
0                 -21.34            -20.63            -22.30
100               -20.43            -19.80            -21.54
================  ================  ================  ================

At 600 and 1500 ohm the pole fit refused the response (its rms error above the 1 % bound): the
zero pulls a third pole into the band. A zero that moves the -90 deg point by 1 % of f0 takes
about 100 ohm, so closing a gap of 20 % would need a zero near f0 itself, which is the case the
fit refuses and which changes the shape of the boost. The 100 ohm resistor is kept (RC2p and
RC2n in eq_caps), because it also damps the common mode of n2 above f0 (failure note 31); the
gap stays open.

Analysis: near f0 the phase of a second-order response falls by 2 Q rad for each unit of ln f,
so a lag of d rad added by the cells moves the -90 deg point down by about d / (2 Q) of f0. At
Q = 0.75 a gap of 20 % takes about 19 deg of added lag at f0, which is what two cells of about
-10 deg each give (failure note 4). A gap of 1 % allows under 1 deg in all, about a twentieth of
the present lag, that is a servo about twenty times faster. Attempts 1 and 2 show that a lead
inside the cells costs the servo's margin or the cells' flat gm; a faster servo at more current
was not run. The row stays in the pending list with its best figure.
