..
   ---------------------------------------------------------------------------
   f0_gap_1.rst   Tester's point against the fitted pole, first attempt
   ---------------------------------------------------------------------------

Tester's point against the fitted pole, attempt 1
=================================================

Starting point: the trim bench fits two poles and a delay to the response of n2 to a difference
current into n1 (3 to 60 MHz) and reads the tester's -90 deg point from the pins. On the
schematics at tt the -90 deg point lay about 21 % below the fitted pole (row f0_gap, limit
+-1 %). The cause is the excess phase of the transconductors, about -10 deg per cell at 30 MHz,
set by the servo that holds each triode divider's drains (failure note 4).

Attempt: a lead capacitor from each input of eq_gms and of every eq_gmt slice to the triode drain
of the other half, sized so that its current leads the servo's lag at f0. In single-cell runs on
copies of the schematics the cells' phase at 30 MHz came within 1.5 deg of zero.

Result: the capacitors load the servo's second pole. The slice servo's phase margin fell to
37 deg at ff and trim 31 (gm_loop bench, limit 55 deg), so the attempt was taken out before a
full run. Failure note 30.
