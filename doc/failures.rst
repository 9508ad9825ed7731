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

12 Common-mode latch at ff and -40 C (open)
-------------------------------------------

At ff with -40 C, at 1.62 V and at 1.98 V, the macro powers up into a latched common-mode state:
n1 near 1.47 V and n2 near 0.23 V (dac bench with the transient operating point). With n1 high,
G_1a sees a large input common mode, and its cancelling sinks, which copy I+ + I- without limit,
pull more from n2 than the CMFB of n2 can supply even with its gate at 0 V. With n2 low, G_2a and
G_2b are cut off and stop sinking from n1. The stepping methods of the DC solver can still find the
working equilibrium, which hid the latch in the first sign-off runs. The fix is not made yet. It
needs either a limit on the sink copies at a large input common mode or correction sources that
can also sink. The f0 rows at ff and -40 C are on the pending list with this reason.
