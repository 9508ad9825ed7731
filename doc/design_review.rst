..
   ---------------------------------------------------------------------------
   design_review.rst   Design review findings and what covers them
   ---------------------------------------------------------------------------

Design review of boost_eq
=========================

1 Review
--------

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported the faults below, each with its failing case. The plan was then
changed. A second review of the changed plan added the cases R1 to R4. Each row names the bench,
test or run that covers the case. A run that does not exist yet is marked "not yet run".

2 Ordinary operation
--------------------

The findings on ordinary operation are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At code 15 the node conductance at n2 added to gm4, so K_z rose to 0.33 and boost fell to
       13.1 dB while a cell-current K_z bench still read 0.25.
     - serious
     - Output taken at n2, where n1 forces v2 = -K_z^2 vin at DC. Cascoded legs. K_z measured from
       the biquad's own transfer.
     - dac bench (kz15 from the transfer at n2), trim bench (boost15_db at every corner)
   * - O2
     - Exact common-mode cancellation left each CMFB without a defined current, and a 4 % mirror
       error pulled n1 to 0.2 V.
     - serious
     - Cancelling sinks at (1+alpha) of the leg currents, alpha = 0.1, and PMOS correction sources
       that carry a designed current both ways.
     - startup bench (common mode of n1 and n2 within VCM +-20 mV), cmfb bench
   * - O3
     - C2 returns to the pins, so the input admittance is active. A phase reference at the source
       set f0 1.4 % high.
     - moderate
     - Every phase reference is taken at the pins. Ladder output impedance at most 50 ohm per side.
     - trim bench (tester phase and f0 from the pins), test_cat5 (fit with the macro load, output
       impedance)
   * - O4
     - AC coupling started at a bit level left the baseline 0.66 of the amplitude off during the
       measured pattern.
     - moderate
     - The source starts at the pattern mean, coupling time constant 20 us, and the eye measurement
       refuses a baseline drift over 1 %.
     - eye bench, test_eye (drifting baseline refused)

3 Limits, errors and mode changes
---------------------------------

The findings at the limits and at mode changes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The summing node subtracted two full-scale paths at code 15, so 1 % of gm error landed on
       K_z^2 undivided.
     - serious
     - Tunable cell at the input and output at n2, so the DC gain is the ratio gm4/gmax.
     - trim bench at every corner; kz15 over 30 mismatch samples, a recorded run outside CI, not
       yet run
   * - L2
     - The tunable cell at Iz/16 ran its divider at 6 mV of drain voltage, giving 50 % sigma of gm4.
     - serious
     - eq_gmt of 16 unit slices in groups 1, 1, 2, 4, 8, each group fed its own Iz by eq_dac.
     - dac bench at codes 0 and 15; the mismatch run at code 15 is part of the L1 run, not yet run
   * - L3
     - At code 15 the slicer saw about a sixteenth of the input, less than the output offset then
       allowed.
     - serious
     - Input at most 400 mVpp, offset set by G_2a and the currents into n1.
     - offset bench (30 samples); eye bench on mismatch samples, a recorded run outside CI, not yet
       run
   * - L4
     - vcm and VCMO were taps of the string that sets dVb, and charging the input coupling at
       power-up starved the Vb0 diode.
     - serious
     - vcm pin from a separate replica string, nothing drawn from the dVb string, Vb1 and Vb0
       decoupled.
     - startup bench with the input network attached, trim bench
   * - L5
     - The checks could pass a failed common-mode point (loop opened at DC, slow cancelling mirror,
       start-up judged against its own end value).
     - moderate
     - Loop gain by double injection with the DC path closed, cancelling mirror pole at 300 MHz or
       more, start-up judged against VCM and the static operating point of each code.
     - cmfb bench, gmloop bench, startup bench

4 Budgets
---------

The findings on the budgets are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Seven cells with weights summing to 3.36 and B = 8 gave about 136 nV/rtHz.
     - serious
     - Four cells with weights summing to 1.98 in power, B = 2, dVb = 0.28 V.
     - noise bench at every corner; noise of each block in the model, not yet built
   * - B2
     - 200 kohm sensing took boost15 to 15.2 dB at f0 + 8 %.
     - serious
     - As O1, with 600 kohm sensing per side.
     - as O1
   * - B3
     - Each 87.5 uA leg at the summing node at 1 % mismatch cost 2.5 mV, 3 sigma about 52 mV.
     - serious
     - No summing node; offset set by G_2a and the currents into n1.
     - offset bench
   * - B4
     - The trim budget left out the excess phase of the output cells and the coarse trim LSB.
     - serious
     - Output at n2, so only the buffer phase is corrected. Quantization budget +-1.35 %.
     - trim bench (f0_err_pct at every process corner)

5 Second review
---------------

The cases of the second review were worked through the plan and the first circuits. Each case
that held is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transconductor servo that settles with no output current after the ramp still passes a
       start-up check that compares the supply current with its own end value.
     - serious
     - Each segment of the start-up run is compared with the static operating point of its code
       (supply current and 1 MHz gain within 5 %), else settle_us is the run length.
     - startup bench
   * - R2
     - No run changes the boost code while powered, so a slice group that stays off after a code
       step would go unseen (boost at code 0 of 4.7 dB instead of 2.4 dB).
     - serious
     - Live steps 0 to 15 to 0 and 7 to 8 to 7 in the start-up run, each judged as in R1.
     - startup bench
   * - R3
     - A code chosen by the normalised eye alone can leave an eye smaller than the allowed offsets,
       and slicer decisions were not checked.
     - serious
     - The eye of every code is predicted from the macro's own transfer. Only codes whose absolute
       eye height clears 3 sigma of macro and slicer offset on both sides are candidates, and the
       widest normalised eye among them is taken. The offset is applied at the slicer, and every
       slicer decision is compared with the pattern.
     - eye bench (slicer_errors row)
   * - R4
     - At code 0 and a short cable a 400 mVpp NRZ edge drives n2 to about twice its linear range.
     - moderate
     - Buffer sinks resized for more room below the outputs. The edge run at code 0 with no cable,
       1.62 V and -40 C holds the sinks' headroom and the slicer decisions, and reports the n2 peak.
     - edge bench (rows edge_sink_headroom, edge_slicer_decisions, edge_n2_peak)
