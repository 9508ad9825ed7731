..
   ---------------------------------------------------------------------------
   failures.rst   Design failures met on the way, with cause and fix
   ---------------------------------------------------------------------------

Design failures of boost_eq
===========================

Each failure met while the first transistor cut was built is kept here with its cause and its fix,
or with the reason it is still open.

1 Standard PMOS too slow to turn on under the cascode bias
----------------------------------------------------------

The first mirrors and cascodes used pfet_01v8. In the block runs of eq_bias and eq_dac at tt, its
threshold at W = 4 um and L = 1 um was about 1.0 V, so at 10 uA a standard PMOS needs about 1.2 V of source-gate voltage and a
cascoded PMOS leg under vcp had no headroom at 1.62 V. Every PMOS that must work under vcp, and the
PMOS mirrors of eq_bias and eq_dac, is now pfet_01v8_lvt. The servo, leg and copy devices of eq_gm
stay standard-Vt on purpose, because lvt devices there left the servo node too close to vdd at ff.

2 Operating point reached only by the transient fallback
--------------------------------------------------------

On the whole macro the operating point does not converge by gmin or source stepping, and ngspice
falls back to a transient operating point. Its default window of 10 us is shorter than the 20 us
input coupling of the testbench, so the pins were left 0.1 to 0.2 V below vcm. The tunable cell
then ran far from its common mode, and the noise bench at tt read 70.9 nV/rtHz instead of 77.7. The
transient window is now 150 us with 2 us steps for every run (the init line of the sign-off
configuration), which left the pins within 0.4 mV of vcm in an operating point run at tt. Since
section 12 every operating point is taken by the transient method alone, because the stepping
methods could land on an equilibrium that the circuit never reaches from power-up. Why gmin and
source stepping fail on the whole macro has not been found.

3 Input-referred noise above the limit
--------------------------------------

The first eq_gm gave 77.7 nV/rtHz at 10 MHz at the macro input (noise bench at tt) against the
limit of 70. The breakdown (a .noise run at tt with a summary of each device) showed the cancelling sinks (short devices with large 1/f noise at 10 MHz), the input
triode, its cascode and mirror copy, and the servo PMOS as the main sources. The fixes are in
sections 7 and 8.

4 Excess phase of the transconductors
-------------------------------------

The servo loop of eq_gm crosses over near 190 MHz (gmloop bench at tt), so each cell has about
-10 deg of excess phase at 30 MHz (cell bench at tt) against the 1 deg of the budget. The trim
absorbs the shift of f0, but the poles are peaked: in the sign-off run Q is 0.81 to 0.84 at the
trim point (stretch row, 0.65 to 0.77) and boost at code 0 is 3.1 to 3.3 dB instead of the ideal
2.4 dB. No fix is made yet. A faster servo costs noise and matching in its PMOS, and a phase-lead
resistor in series with C1 and C2 is the likely way.

5 Start-up judged against an unsettled input coupling
-----------------------------------------------------

With the 20 us input coupling of the eye bench, the pins start at 0 V and reach vcm only after
about 100 us, so the tunable cell has no gain for the first tens of microseconds and the start-up
run failed on the static comparison. The start-up bench now biases the inputs through 10 kohm
(1 us), which charges within the run and loads the vcm pin with about 80 uA at power-up. The
application's own coupling adds its 5 time constants to the power-up time.

6 Instance multiplier dropped on the kit resistors
--------------------------------------------------

The vcm pin could source only the 10 uA of its replica string, so it needed about 17 us to charge
the 200 pF of input coupling after power-up. The replica was raised to 80 uA with its resistors
at mult = 8, and the pin went to 1.17 V (dac bench at tt). ngspice drops the instance multiplier on
the kit's res_high_po subcircuits: in a one-resistor operating point run, a 13.85 kohm segment read
13.85 kohm at m = 8 too. The replica
resistors are now eight separate instances in parallel, which brings the pin back to vcm. No other
resistor of the design uses a multiplier.

7 Noise of the first transconductor cut
---------------------------------------

The noise of section 3 was cut from 77.7 to 60.6 nV/rtHz at tt (noise bench, schematic). The
cancelling sinks became single long fingers (0.42/0.8 and 1.0/0.8 per slice) with lvt cascodes, the
triode devices went from 0.65/0.8 to 0.55/1.0 so that V rose from 86 to 130 mV and the triode
conductance fell, the PMOS mirrors went to L = 4 and the Iz copies to L = 2. The servo phase margin
fell from 70.8 to 66.4 deg in exchange. The output offset sigma fell from 26 to 10.2 mV in the
same change, because the short sink fingers had also been the worst matched devices.

8 Noise at the slow corner, and the cell current raised by a quarter
--------------------------------------------------------------------

After the change of section 7 the noise was 60.6 nV/rtHz at tt but 72.3 at ss, over the limit of
70. Because the remaining noise is the thermal noise of the triode devices and their cascodes, it
scales as one over the square root of gm. Every transconductor device was therefore widened by
1.25 at unchanged length and unit count, the Iz outputs of eq_bias by the same factor (gmax about
625 uS at mid trim), and C1 and C2 were raised to 22 and 10 units (from 18 and 8). The noise bench
then read 47.1 (ff), 52.5 (tt) and 60.1 (ss) nV/rtHz in the sign-off run. With 21 and 9 units the trim search found code 22
at ss and code 1 at ff, too close to the bottom of the range, so the arrays went to 22 and 10.

The first try widened the cancelling sinks too. Their mirror ratio of 2.38 had been set to allow
for the narrow-width effect of the 0.42 um diode, so at 0.525 um the ratio grew, alpha rose to
0.35 at ss, the CMFB of n1 ran out of correction current and n1 fell to 0.6 V (noise bench at ss,
186 nV/rtHz). The sinks were put back to their old widths and simply carry 1.25 times the current.

9 CMFB margin at the fast corner
--------------------------------

With the larger cells the correction sources were raised from 5 to 6 units for room at ss, 1.62 V,
and the n1 loop then had 53.6 deg of phase margin at ff with its crossover at 4.4 MHz, close to the
1 MHz zero of the lead-lag at the OTA output. The lag capacitor was doubled to 3.6 pF, which moves
the zero to 0.5 MHz, and the worst margin became 61.8 deg (cmfb bench at tt, ss and ff).

10 Slice groups that did not turn on again at the slow corner
-------------------------------------------------------------

The start-up run at ss showed the supply current at half its static value after the ramp, and after
the live steps 15 to 0 and 8 to 7 the gain stayed at a fraction of its static value: groups of
eq_gmt did not come back on. With the cells widened (section 8) the same happened at tt. The
start-up sinks on the three mirror outputs were standard-Vt devices biased from vb0, which is the
Vgs of an lvt diode, so at ss and -40 C they barely conducted, and a single 0.15 uA sink had to
charge the mirror gate of a whole group. The sinks are now lvt (they track the vb0 diode), one
0.3 uA unit per slice, and the weak sense sink is lvt too. Being equal on the three branches they
still cancel in the branch Vds. The start-up run then settled in 4.6 us at tt and 4.8 us at ss with
every segment at its static current and gain.

11 Non-monotonic boost at the slow corner
-----------------------------------------

At ss the boost fell by 0.4 dB from one code to the next (trim bench). The gain at code 8 was above
that at code 7, because the series switch of each eq_dac output was one unit wide for every group,
so the switch of the eight-slice group dropped eight times the voltage and its mirror left
saturation at 1.62 V. Each switch now has one unit per mirror unit, and the DC gain at n2 steps
evenly from code 6 to 9 at ss (0.587, 0.528, 0.473, 0.414).

12 Common-mode latch at ff and -40 C
------------------------------------

At ff with -40 C, at 1.62 V and at 1.98 V, the macro powers up into a latched common-mode state:
n1 near 1.47 V and n2 near 0.23 V (dac bench with the transient operating point). With n1 high,
G_1a sees a large input common mode, and its cancelling sinks, which copy I+ + I- without limit,
pull more from n2 than the CMFB of n2 can supply even with its gate at 0 V. With n2 low, G_2a and
G_2b are cut off and stop sinking from n1. The stepping methods of the DC solver can still find the
working equilibrium, which hid the latch in the first sign-off runs. Section 13 describes the
small-signal form of the same fault. Each CMFB now has fixed sinks of 30 uA per side beside its
sources, so its correction can sink as well as source, and G_1a feeds common mode forward with the
opposite sign (section 13). An operating point run of the core at ff, -40 C and 1.62 V then put n1
and n2 within 3 mV of vcm at codes 0 and 15, and the startup_ff_cold row holds the start-up there.

13 Common-mode loop of n1 with positive feedback
------------------------------------------------

Each cell sinks (1 + alpha) of its leg currents, so a rise of its input common mode pulls its outputs
down, and its common-mode transconductance is -alpha g. The path from n1 through G_1a to n2 and back
through G_2a therefore inverted twice and fed common mode back positively. With the CMFB of n1
open, n1 had unstable common-mode poles between 100 kHz and 1 MHz, and its return ratio was negative
at 1 Hz at code 15 (-22100 at tt) and, at code 0, rose through +180 deg below crossover (+250 deg
at crossover). The old cmfb bench folded that phase into a 67.6 deg margin. G_1a is now the cell
eq_gms, whose sinks carry 0.9 of its leg currents (alpha near -0.1), so the loop through n1 and n2
has negative common-mode gain. The cmfb bench follows the phase from 1 Hz without folding and gives
a margin of 0 to any loop that does not start as a positive real number or that crosses over
outside -180 to 0 deg. With the new core both loops start within 0.01 deg of the real axis, with
75 and 86 deg of margin at trim 0, code 0, tt (cmfb bench).

14 Anchor resistors to the string's vcm tap
-------------------------------------------

A first try gave n1 a positive common-mode conductance with 500 kohm per side from each node to the
vcm tap of the gm reference string (an AC run of the core, not a committed bench). At code 0 the
return ratio of n1 then turned negative at 1 Hz (-9845 at tt). The anchor current flowed through
the string into the vb0 diode, and vb0 moves the common-mode current of every cell, which closed a
positive loop larger than the anchors' own 2 uS. The anchors were dropped. Nothing in the core
draws current from the string.

15 Cancelling-sink ratio moves with the corner
----------------------------------------------

The sinks of eq_gm copy the 0.42 um diode into 1 um fingers, and the two widths shift differently
with process and temperature. In operating point runs of the core, alpha of G_2b was 0.123 at ss,
0.103 at tt, 0.054 at ff and -0.010 at ff and -40 C. With G_1a at alpha near -0.1, the cells at n2
then source up to 15 uA into n2 at ff and -40 C, and fixed sinks of 15 uA left the sources of that
CMFB cut off and n2 16 mV above vcm. The fixed sinks were raised to 30 uA, equal to the sources at
balance, so each output nets zero at balance and both signs of residue are covered. n2 then sat
2.6 mV from vcm there. Sinks sized by unit count in the same width as the diode would remove the
drift, but that unit count does not fit one slice of eq_gmt without moving the mirror pole down.

16 Wide correction sources slowed the OTA output
------------------------------------------------

With 12 correction sources of 1/1 um the n1 loop had 45.6 deg of margin at ss (an AC run of the
core), because their gate capacitance with R9 put a pole near crossover. Sources of 1/0.5 um, lvt so
that the OTA output stays above its tail at ss and -40 C, with R9 halved, brought the margins to
75 deg or more at tt, ss and ff in the same run.

17 CMFB cascode bias at ss
--------------------------

The cascode bias of each CMFB came from a standard 0.5/1.2 PMOS diode at 5 uA. At ss, 1.62 V and
-40 C it could not conduct, vcasc fell to 0.089 V and the correction sources lost their cascodes.
The diode and the cascodes are now lvt, the diode 0.5/2, which puts vcasc at 0.26 V at ss and
0.52 V at tt (operating point runs of the core, and the cmfb bench, which prints vcasc) and leaves
0.4 to 0.5 V across each source.

18 Q above its window
---------------------

The servo of every cell adds about -10 deg at 30 MHz, and the lag of the two loop cells reduced the
damping, so Q was 0.81 to 0.84 at the trim point. A lead resistor in series with C1 was tried in an
AC run of the core. 250 ohm brought Q to 0.70, but it also put an s term into the numerator, made
the zeros unequal and moved the -90 deg point that the tester trims to by +10 %. The damping cell
G_2b now gets 1.1 times the Iz of the loop cells from eq_bias, which adds damping without touching
the numerator. Q at mid trim and code 0 was then 0.692 (ss), 0.719 (tt) and 0.752 (ff) in the same
AC run of the core.

19 Common mode of n2 under mismatch
-----------------------------------

In the first run of the startup_app bench (30 samples at tt) every sample powered up and settled in
about 3 us, but n2 ended up to 38 mV from vcm in 5 samples, against the 20 mV of the start-up
criterion. The OTA input pair (1/1 um) and its loads (1/0.5 um) set an input offset of about 8 mV
sigma, and the low DC gain of the n2 loop (25 to 50) let the residue of the cells' mismatch through.
The pair went to 2/2 um and the loads to 2/1 um, the same W/L as the source unit so the balance
current is unchanged. Over 12 samples of an operating point run of the core at code 15, the sigma of
the common mode fell from 9.3 to 4.9 mV at n1 and from 19.0 to 10.5 mV at n2, the DC gain of the n2
loop doubled, and the margins stayed at 72 deg or more at tt, ss and ff.

20 Start-up criterion read the CMFB offset
------------------------------------------

In the sign-off run of the schematics, sample 17 of the startup_app bench was given the whole run
(150 us) as its settling time. Every sample had powered up in about 2 us, but the common mode of n2
in sample 17 rested 21.8 mV from vcm, just outside the 20 mV window that the bench took as settled,
because the CMFB of n2 has an offset of its own under mismatch. The bench now reads settling
against each node's final common mode (10 mV) and holds the final common mode against vcm in a row
of its own (50 mV). With both CMFB loops cut in a copy of the macro, that row read 638 mV, and with
only the n2 loop cut 17 mV, since the cancellation sinks of G_2b hold n2 on their own.

21 Extracted fingers too slow to simulate
-----------------------------------------

Magic extracts every finger of a drawn device as a device of its own, so the core's 560 schematic
instances become about 5,000. The startup_app bench at tt took 86 s on the schematics and had not
finished after 12 minutes with every m = N instance of the core's cells written as N instances (a
run on the same loaded machine, stopped there). That would put CI far past its limit. The core is
therefore simulated on an extraction of its own, Magic's with parallel fingers merged into one
instance with M (ext2spice merge conservative), which keeps every wiring capacitance that Magic
finds and about as many devices as the schematics.

22 Merged extraction lost the kit's mult
-----------------------------------------

The first sign-off run on the extracted core gave an output offset of 91 mV (3 sigma of 30
samples) against 23 mV on the schematics. Magic writes a merged device as M = N, which ngspice
takes as the instance count, but the kit's models scale their mismatch with their own mult
parameter, which the schematics set and the extraction did not. Every merged device therefore had
the mismatch of a single finger. The extraction step now writes mult = N beside m = N, as the
schematics do.

23 The tester's tone on the extracted core
------------------------------------------

In the same run the trim search stopped at tt and ff with its tone at code 31 still moving by
0.09 to 0.44 deg over the last two periods, against the 0.05 deg that the search accepts, so the
trim bench and every bench that starts with the search (noise, thd, eye) gave no figure there. On
the extracted core f0 lies about 30 % low and Q near 1.0, so the tone settles more slowly and the
search runs to the end of the trim range. The cause is the core's f0 and Q (doc/attempts,
f0_extracted_1 and _2), not the search; the rows stand in the pending list.

24 Junction areas of merged devices counted N times
---------------------------------------------------

Magic writes a merged device as one instance with M = N and with the drain and source areas and
perimeters of all its N fingers, and ngspice multiplies every element of an instance by m. Each
junction of a merged device therefore counted N times: n2p carried 521 um2 of drain area, about
23 times what is drawn, and n1p 313 um2. That capacitance, not the wiring, was most of the f0 and
Q loss that attempts f0_extracted_1 and _2 chased. The extraction step (layout/extract.tcl) now
divides the areas and perimeters of a merged device by N. The core bench at tt then gave
f0 = 25.2 MHz and Q = 0.739 at mid trim and code 0, against 21.5 MHz and 1.06 before
(`signoff sim signoff/core.toml core --corner tt`, same layout).

25 Common-mode ringing of the extracted core near f0
----------------------------------------------------

With the junction areas right (note 24), a copy of the extracted core with its MIM units drawn
9 by 9 um instead of 10 by 10 oscillated at 34 MHz in a 10 us transient of the core bench at
tt, with 80 mV of common mode on n2, and the same copy at 10 um showed a common-mode
impedance peak of 3.5 kOhm at 24 MHz on n2. Each cell cancels its own output common mode with
sinks mirrored from the cmg node, whose wiring in the drawn cells added 122 fF to about 250 fF
of gate capacitance. The lag of that mirror gives every cell a common-mode transconductance
with a large quadrature part near f0, and in the self-connected G_2b and the n1-n2 loop that acts
as a negative capacitance. With the cmg wiring capacitors taken out of the same copy the
oscillation was gone. The diode and sinks of the mirror (MND, MNS) went from L = 0.8 to 0.5 um
at the same W, which cuts their gate capacitance by 37 % and raises the diode's gm; the copy
with that change was steady at 9 and at 8 um units, and with the cells' currents 1.2 times
higher at ff.

26 Short cancelling mirrors at the ends of the range
----------------------------------------------------

The sign-off run with the mirrors of note 25 at L = 0.5 um and the currents of attempt
f0_extracted_3 met the trim, noise, thd, eye and K_z rows at every corner, but the cmfb bench
at ss and trim 31 found the n1 return ratio rising from -47 deg at 0.1 MHz to +235 deg at its
crossover: with the CMFB open, n1 had right-half-plane common-mode poles near 0.3 MHz. The
CMFB there has to source 78 to 85 uA into n1, against 46 uA with L = 0.8 in the same copy of the
extraction, so the short sinks take more than their W ratio at ss, -40 C and the highest
currents. With L = 0.8 (or the earlier currents) the loop crossed at -118 deg. The startup
bench at ff (1.98 V, 85 C) also read 9.997 us against the 10 us limit. This was first taken for a
node still settling at the end of the 10 us power-up segment. It was not: the n2 OTA output sat at
1.811 V with its correction sources off, and n2's common mode rested 32 mV from vcm, flat from 6
to 24 us, so the bench's window of 20 mV around vcm read a static error as no settling. Section 28
gives the repair. L = 0.65 um kept the ss
loop sound (-120 deg) but in 10 us transients of the core bench at ff, started from zero, the common mode of n2 sat
near 1.4 V for 7 to 8 us before it recovered. The drawn core keeps L = 0.5 um, and both rows stand
in the pending list; the next step is a sink ratio that holds over the trim range at L = 0.5 um.
The core bench, which now scales its cell currents until f0 is 30 MHz, gives no figure at ss for
the same reason: at 1.23 times the mid-trim currents its operating point has no -90 deg point
of n2 between 1 kHz and 100 MHz.

27 Common-mode residue set by unlike devices
--------------------------------------------

The cancelling diode of each cell (0.42/0.5 um) and its sinks (1.0/0.5 um, 0.81/0.5 um in eq_gms)
were unlike devices at unlike drain voltages, so the residue alpha followed the corner and the
current. The alpha bench (`signoff sim signoff/boost.toml alpha`, earlier schematics) read alpha of
eq_gm from +0.14 (tt, trim 0) to +0.54 (ss, trim 31), and of eq_gms from -0.15 (ff, trim 0) to
+0.21 (ss, trim 31), where the plan wants +1/8 and -1/8. The diode and the sinks are now one unit
device with one cascode unit, and the ratio is a count: 36 sink units a side against the 32 that
cancel in eq_gm, 28 in eq_gms, 2 per diode unit in every slice of eq_gmt (alpha = 0).

The first unit design still drifted to +0.06 in G_2a at ss and trim 31. The copy cascodes MKC were
0.525 um wide against 1.05 um for the leg cascodes MOC, at the same current density, and the
narrow-width shift of the kit's model put the copies' drains 18 mV from the legs' while MK and MO
sat at the edge of triode. MOC is now the same 0.525/0.5 unit, one per leg unit. The alpha bench
then reads -0.013 to +0.005 against the design at every corner and both trim ends.

28 The CMFB out of range, and the start-up bench that hid it
-------------------------------------------------------------

With the residues of section 27 the n1 CMFB had to source up to 85 uA at ss and trim 31 (sources
fully on, OTA output at 0.57 V) and the n2 CMFB to sink at ff (sources off, 32 mV of static error).
With the residues set by count, the net correction is 10 to 19 uA into n1 and about 2 uA into n2
(cmfb bench, schematics), so both OTA outputs sit near the middle of their range. The range is now
a row of its own (cmrange bench: each OTA output against the ends of its correction, found on a
replica of the CMFB by a DC sweep), the start-up bench powers up at both trim ends and judges each
segment against its own end level, and the static common-mode error from vcm is a row of its own.

A first version of the range run swept a current forced into the macro's nodes with a DC sweep.
The configuration's transient operating point then ran at every step, 435 of them in one corner,
because Newton iteration on the whole macro fails from the previous step. A slow transient ramp
instead moved the common mode by 5 mV at 2.5 uA through the node capacitance before the loop could
follow. The replica of one CMFB on a node of its own sweeps by Newton iteration in seconds.

29 The tester's -90 deg point is not the pole
---------------------------------------------

The trim bench now fits the poles. With two poles, two zeros and a delay fitted to the pins-to-n2
response, the extracted core of the last release gave f0 = 37.7 MHz and Q = 0.80 at tt, code 14,
while the same response crosses -90 deg at 29.9 MHz, the point that the tester trims to and the
old f0 rows read. The excess phase of G_1b and G_1a lags the constant term of the numerator, so the
-90 deg point falls below the pole (section 4).

That fit was not robust. On a circuit whose cells' gm rose with frequency it settled on poles at
58 MHz with a negative delay, while a current into n1 showed the poles at 37 MHz. The bench now fits
two poles and a delay alone to the response of n2 to a difference current into n1, over 3 to
60 MHz, and reads the tester's point from the pins separately (f0_gap_pct).

30 Lead capacitors for the excess phase
---------------------------------------

Two attempts to cancel the servos' excess phase inside eq_gms and eq_gmt failed (doc/attempts,
f0_gap_1 and _2). Capacitors from each input to the other half's triode drain cancelled the phase
at 30 MHz to within 1.5 deg, but they loaded the servo's second pole and the slice servo's margin
fell to 37 deg at ff, trim 31. With a slower servo and a resistor in series the margin came back
to 62 deg, but gm then rose by 15 % at 30 MHz and 40 % at 60 MHz, because one zero cannot cancel
the servo's two closed-loop poles, and the fitted poles of the core moved to 58 MHz. Both were
taken out.

31 Negative common-mode conductance above f0
--------------------------------------------

With both CMFB loops open (cmadmit bench), n1 had a common-mode conductance of -7 to -26 uS between
60 and 170 MHz at tt, and n2 of -124 uS near 270 MHz at ff and trim 31, where the nodes' own
capacitance still dominates but the criterion of a positive real part fails. On n1 it came through
the n2 loop: the cells' common-mode transconductance rotates with their servo and mirror lag, and
the loop term turns negative. On n2 it was G_2b's own residue, whose mirror lost the cancellation
at 270 MHz. Halving the residues to +-1/16 left n1 at -3 to -20 uS.

n1 now has a common-mode damper: two of the 22 C1 units a side return to vss through RD, a
res_high_po of L = 2.05 um (about 3 kohm), which the difference sees as a virtual ground. C2
returns to the input pins through RC2p and RC2n of about 100 ohm, which damp the common mode of n2
above f0. G_2b became its own cell, eq_gmb, with mirror units of 0.42/0.25 um; its sink mismatch
does not reach the output, because n1 integrates it away. A first try with units and cascodes of
0.15 um lost the ratio at ss and trim 31 (alpha 0.087 against 0.125), because the short cascodes
passed the drain difference to the mirror. On the extracted core the cmadmit bench reads at least
8.2 uS and 723 fF on both nodes at every corner, both trim ends and codes 0 and 15 (full sign-off
run that the README names).

32 A common-mode step that latched the core
-------------------------------------------

The reviewer of the new common-mode scheme stepped the source's common mode by 300 mV through the
application's coupling at ff and trim 31, on the schematics. The core did not come back: the
cascodes of the cancelling mirror, 0.42 um wide like its units, left the mirror's drains to follow
the step, the sinks then took more than their count, and the n1 correction ran to its end. The
diode and sink cascodes are now 1.26/0.5 um lvt in eq_gm, eq_gms, eq_gmb and every slice group of
eq_gmt. The cmstep bench now holds that step at every corner and both trim ends (at most 0.44 us,
full run), and it also requires each node's end level within 20 mV of vcm, since a latched node
stops moving too.

33 Wiring of the cancelling mirrors in the drawn cells
------------------------------------------------------

The first drawing of the unit mirrors in eq_gmt put the copy node of each slice group (MK and its
cascode) on a long track beside the bank, and the alpha bench on the extraction found that
mirror's pole at 115 MHz against the 300 MHz of its row. The copies were moved into the bank
cluster of their group, which brought the pole to about 290 MHz, and the bank tracks were then
placed from the unit sizes, which cleared the row. In eq_gm the cmg net was first wired through
both halves with two links (62 fF); with one link a half it carries 46 fF. In eq_gmb, units of
0.15 um under 0.26 um had to be drawn as turned one-finger chunks to take their contacts, and at
that length they lost the ratio (note 31); the cell is drawn with 0.25 um units as its schematic.

34 Junction areas of the extraction
-----------------------------------

Dividing every merged device's junction areas by M (note 24) was also applied where Magic had
already written per-finger areas, so on 11 internal nodes of G_2b and one of eq_gmt the area per
width came out 16 to 64 times too small. The extraction now writes the areas with
`ext2spice -d` and shares each node's area and perimeter among its devices by width from Magic's
node records (eqtools/junctions.py); test_extract checks every extracted device against the range
that the kit's finger drawing gives, with known and broken cases.

35 Buffer sinks out of saturation on the code-0 edge
----------------------------------------------------

The lvt followers of eq_buf on n2 (0.89 V) rested at 0.253 V at ss and trim 31, which left their
sinks about 0.1 V, and the code-0 NRZ edge took the sinks 136 mV out of saturation. The followers
are now native nfet_03v3_nvt of 20/0.5 um, near Vgs = 0, with sinks 3.6 times the diode for the same
current; the edge bench reads at least 537 mV of drain voltage over saturation voltage on that
edge (full run). The output common mode rose with it to about 0.84 V at ss, which made the bench
slicer slower (note 37).

36 Output offset after the unit mirrors
---------------------------------------

The full sign-off run with the unit mirrors of note 27 and the native followers of note 35 read
an output offset of -32.2 to +31.4 mV (3 sigma of 30 samples at tt, extracted core, sigma
10.6 mV), against the 30 mV of its row; the clean-clone CI run of commit 464f20a had read 26.5 mV on the
extracted core. On the schematics the same bench reads -38.0 to +47.0 mV (sigma 14.2 mV), where
attempt offset_4 had left 23.6 mV (sigma 7.2 mV). The
mismatch of the small units (0.42/0.4 um, about 10 mV of threshold sigma each) reaches the output
through the cancelling sinks of each cell. Degenerating the cancelling mirrors by 0.1 V and by 0.05 V
cut the sigma on the schematics from 14.2 to 10.2 and 11.4 mV, but slowed the mirror or moved its
residue at 30 MHz out of their rows (doc/attempts, offset_5 and offset_6). The row stands open in
the pending list; the candidate repair changes the drawn cells and waits for their next drawing.

37 The bench slicer at the buffer's new common mode
---------------------------------------------------

The same run found one slicer error at ss at the code chosen for 100 m (code 11), where the
predicted margin over the allowed offsets was 3.75 mV. The slicer's PMOS input pair at about
0.84 V of common mode and 1.62 V of supply turns on slowly, so it read its input about 0.9 ns
after the clock's fall; the bit in error was falling by 8.5 mV/ns there. The eye bench now finds
that delay on the slicer alone at the corner and the macro's output common mode, and moves the
clock earlier by it. The eye bench at ss then reads no error (code 11, eye 64.6 %,
`signoff sim signoff/boost.toml eye --corner ss`).

38 Servo margin of the damping cell G_2b
----------------------------------------

The gmloop bench opened the servo of G_2a and of one slice group of eq_gmt only, so G_1a and G_2b
were never measured. With every transconductor opened (G_2a, G_1a, G_2b and the five slice groups
of eq_gmt, trims 0 and 31), G_2b read 59.4 and 50.0 deg at tt and 56.2 and 45.3 deg at ff
(`signoff sim signoff/boost.toml gmloop`), against 55 deg. G_2b's outputs are its own inputs, so
its servo loop also runs through n2 and the other half of the cell, and near the servo's crossover
n2 still carries the biquad's own response. In copies of the bench at ff and trim 31, n2 held to
ground by 10 nF brought G_2b to 58.0 deg, while G_2b at the loop cells' Iz or with 0.4 um mirror
units gained 1 to 2 deg each. The cell's higher poles at dip and sp were then moved up: divider
cascodes (MC1, MC0, MCI) of 1.4/0.3 um instead of 4.125/0.55 um, and servo, leg and copy cascodes
of L 0.35 um instead of 0.5 um. G_2b now reads 61.9 deg at ff and trim 31 (clean-clone CI run of
commit 5fefa44). The short
divider cascodes raise G_2b's gm from 1.62 to 1.98 V by 6.6 % against 3.7 % before (copies of the
alpha bench at tt, trim 0), which lowers Q at the high supply; G_2b's offset does not reach the
output, because n1 integrates it away.

39 A mismatch sample with n2 latched high
-----------------------------------------

The redrawn eq_gmb changed the order in which Magic lists the core's devices, so the fixed seeds of
the mismatch runs fall on other devices. Sample 4 of the startup_app bench on the extraction then
ended with n2's common mode 105 mV above vcm and 4.40 mA of supply. On the schematics, whose
samples did not move, sample 27 does the same with the earlier eq_gmb too (164 mV), so the fault
was there before. In that sample the cancelling sinks of G_2b carried 0.95 of its legs' common-mode
current instead of 1.125, from the mismatch of the 0.42/0.25 um units, so its residue changed
sign: n2 rose, G_2b's servo currents doubled and the CMFB of n2 ran out of range with its sources
off. The units of eq_gmb's cancelling mirror are now 0.84/0.25 um, and startup_app_cm reads at
most 21.0 mV over the 30 samples (clean-clone CI run of commit 5fefa44). The same reordering moved
the extracted offset band from -32.2 to +31.4 mV to -30.8 to +36.8 mV (full run before the supply
feed of note 40), while the schematics read -37.7 to +46.5 mV against -38.0 to +47.0 mV before.

40 Boost at code 15 across the supply
-------------------------------------

With each corner's trim code held, boost at code 15 fell to 13.63 dB at ff, -40 C, 1.98 V (row
boost15_pvt). Most of the drift is the supply, not the temperature: from 1.62 to 1.98 V every
cell's gm rose 3.8 to 5.1 % at a fixed Vb1 - Vb0, because the drains of the divider cascodes MC0
and MCI follow vdd while that of the diode MC1 does not, and f0 rose 5 to 6 %. A res_high_po feed
from vdd into Vb1 (RF in eq_bias) now raises Vb1 - Vb0 with the supply by about the same amount
(attempt boost15_pvt_1). The row still misses at ff, -40 C, 1.98 V with 13.89 dB (clean-clone CI
run of commit 5fefa44), by the cold drift of res_high_po on a trim point with little margin
(attempt boost15_pvt_3).

41 Output compliance of the boost DAC
-------------------------------------

The cascodes of eq_dac's outputs stand on the reference's full Vgs, and the group switches are
PMOS devices in series with each output, whose sources sit at the slice's pin. At ss, -40 C,
1.62 V and trim 31 that pin is at 0.59 V, the cascode of group 4 has 2 mV of drain voltage, and
each output gives 0.83 of its share of iz, so K_z and with it boost at code 15 move with supply and
temperature (op runs of eq_bias, eq_dac and eq_gmt). A wide-swing reference with the switches on
the cascode gates holds every share within 0.998 to 1.037 (attempt boost15_pvt_2), but it lowers
boost at code 15 by up to 0.9 dB where the compression had raised it, and alone it takes boost15
below 14 dB at ff. The repair is not made; the fault stands in the pending list.
