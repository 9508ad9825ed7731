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

6 Review of the first transistor cut
------------------------------------

The netlists, benches and results of the first cut were read against the specification, the cmfb
bench was rerun and the clean-clone CI run was timed. The findings are listed in the table below.
A run named "not yet run" does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ladder test compared fitted element values to 0.1 %, and a clean clone on another machine
       rebuilt two milliohm arm resistors far off, so CI stopped before sign-off.
     - serious
     - Ladder fit made well-posed (plain-capacitor tail, fixed end resistor, weak pull to a start
       ladder). Tests compare loss, response against the committed ladder and output impedance,
       and reject stale ladders. `make test` builds its own venv.
     - test_cat5 (stale ladder cases in tests/cases), `make test` from a clean clone
   * - C2
     - The n1 return ratio was negative at 1 Hz at code 15 and rose through +180 deg at code 0, and
       the bench folded the phase. The latch at ff and -40 C was the large-signal form.
     - serious
     - Fixed sinks of 30 uA beside the CMFB sources (two-way correction), G_1a as eq_gms with the
       opposite common-mode sign, so the n1-n2 common-mode loop has negative gain. The bench
       follows the phase without folding and fails a loop that does not start real and positive or
       that crosses over outside -180 to 0 deg.
     - cmfb bench (rows cmfb_pm, cmfb_lf, cmfb_step) at every corner and both trim ends;
       startup_ff_cold row; startup_app and startup_app_cm rows (30 samples, application network,
       code 15). The loop is broken at the core's correction pins c1 and c2, so the cmfb bench runs
       on the extracted core too.
   * - C3
     - The eye bench used the plan's 3 mV macro offset and an unmeasured 5 mV slicer sigma.
     - serious
     - Slicer offset bench of its own, project row offset_eye (3 sigma at most 12 mV), eye bench
       using that row's limit and the slicer bench's figure. The slicer errors came from the eye
       transient's 1e-3 tolerance and from a code rule that tested the total height only. The
       macro offset was cut from 10.1 to 7.2 mV sigma, which is still short of the 3 mV plan.
     - slicer bench (slicer_offset row), offset bench (offset_eye row, still missed), eye bench
       (slicer_decisions row)
   * - C4
     - Q of 0.81 to 0.84 from the servos' excess phase.
     - serious
     - The damping cell G_2b gets 1.1 times the Iz of the loop cells. A lead resistor was tried and
       dropped, because it made the zeros unequal and moved the tester's -90 deg point.
     - trim bench (q_factor row), met on the schematics at every corner (0.70 to 0.77); on the
       extracted core 0.739 (ss) to 0.811 (ff) in the sign-off run that the README names, so the
       stretch row is missed at ff (section 7, K2)
   * - C5
     - Benches ran at mid trim at ss and ff, where no trimmed part runs.
     - moderate
     - Noise and THD run at the code of their own tester search. The dac, gmloop, buffer and cmfb
       benches run at both ends of the trim range.
     - noise, thd, dac, gmloop, buffer and cmfb benches
   * - C6
     - The CMFB cascode bias fell to 0.089 V at ss.
     - moderate
     - lvt diode of 0.5/2 um and lvt cascodes, vcasc 0.26 V at ss and 0.52 V at tt.
     - cmfb bench (prints vcasc)
   * - C7
     - The buffer outputs at 0.23 V at ss left 80 to 110 mV below them.
     - moderate
     - Followers and sinks widened, 190 mV of room at ss. The edge itself still drives the sinks out
       of saturation for a few ns, which the buffer alone cannot mend.
     - edge bench (edge_sink_headroom row, still missed)
   * - C8
     - The edge run of R4 did not exist.
     - moderate
     - Built: code 0, no cable, 400 mVpp NRZ, 1.62 V and -40 C.
     - edge bench
   * - C9
     - The spread of gm4 at code 15 was not known.
     - moderate
     - 9 of 29 samples had a half of slice group 0 resting in a dead bias state. The start-up sink on
       vcn is now twice as long, after which kz15 has a sigma of 0.0069 over 30 samples.
     - the run of K_z and boost at code 15 under mismatch in doc/runs
   * - C10
     - CI's sign-off took 87 minutes on 8 cores.
     - serious
     - The tester search runs in one ngspice process with settled short tones and fewer steps, and
       the held-code deck makes only what its rows read.
     - the time of the clean-clone CI run, in README

7 The drawn core
----------------

The core eq_biquad was drawn in Magic (layout/, one script a cell) and signed off in DRC and LVS by
`signoff run signoff/core.toml`. The findings of that work are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Magic writes a device for every finger, about 5,000 for the core against 560 schematic
       instances, and a bench ran several times slower (failure note 21). Coupling capacitors of
       under 0.5 fF made the matrix dense and tripled the time of every transient.
     - serious
     - The core is simulated on an extraction of its own (make pex): Magic's, with parallel
       fingers merged into one instance and capacitors under 0.5 fF left out.
     - core configuration (lvs and pex of the core, against the same schematic), CI time in README
   * - K2
     - On the extracted core, f0 at mid trim fell from 31.5 MHz to 19.2 MHz and Q rose from 0.73
       to 0.97 (core bench at tt), so the tester trim runs out of range. The wiring of the
       servo and triode-drain nets of eq_gmt and eq_gm added up to twice the gate capacitance that
       the servos were designed for, and the core's own wiring added 100 to 120 fF on each of n1
       and n2, with up to 100 fF between the two halves of a pair. Most of the loss, though, came
       from the extraction step, which counted the junctions of every merged device N times.
     - serious
     - Shorter servo and drain nets in eq_gmt and eq_gm (attempts f0_extracted_1 and _2), the
       extraction's areas and perimeters divided by M (failure note 24), and every cell's Iz 1.2
       times higher from the trim DAC's output units (attempt f0_extracted_3).
     - core bench, now trimmed to 30 MHz at every corner; trim bench on the extracted core (rows
       f0_trim, f0_pvt, q_factor) in the sign-off run that the README names; attempts
       f0_extracted_1 to _3 in doc/attempts; failure notes 22 to 24
   * - K3
     - The CMFB loops close inside the drawn core, where no bench can break them.
     - moderate
     - The correction outputs of both CMFB loops are pins of the core (c1p, c1n, c2p, c2n), joined
       to n1 and n2 at the macro level.
     - cmfb bench on the extracted core
   * - K4
     - A slip in the core's wiring that LVS would not see needs a planted case.
     - moderate
     - Planted fault: G_2b's outputs drawn uncrossed (tests/faults/g2b_uncrossed.patch).
     - faults check of the core configuration (lvs)
   * - K5
     - With the junctions of the extraction right, C1 and C2 0.81 times smaller made the core
       oscillate at 34 MHz in common mode, and at full size n2 showed a common-mode impedance peak
       at 24 MHz. The cancelling mirror of each cell (diode MND, sinks MNS) lagged near f0 with
       122 fF of wiring on cmg, so every cell's common-mode transconductance had a large
       quadrature part there (failure note 25).
     - serious
     - MND and MNS at L = 0.5 instead of 0.8 um, same W: 37 % less gate capacitance on cmg and a
       faster diode. Still open: at ss and trim 31 the short sinks take more than their ratio and
       n1 has right-half-plane common-mode poles with its CMFB open, and the power-up at ff does
       not settle within 10 us (failure note 26); both were repaired at their cause by D1 and D2
       (section 8).
     - 10 us transients of the core bench on copies of the extraction (steady with 8 um units at
       tt and with 1.2 times the currents at ff); startup, startup_app and cmfb benches of the
       sign-off run on the redrawn core (cmfb_pm missed at ss, trim 31; startup missed at ff)

8 Review of the drawn core
-------------------------

The netlists, the extraction, the core, startup and cmfb benches and the layout scripts of the
drawn core were read, and single-cell, core and macro runs were made at tt, ss and ff on the
extraction. The findings are listed in the table below. Figures named "full run" come from
`signoff run signoff/boost.toml` on the extracted core, and those named "core run" from
`signoff run signoff/core.toml`, both in the clean-clone CI run of commit d4d6ba8 that README
section 2 names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Each cell's common-mode residue rested on a ratio of unlike devices (diode 0.42/0.5 um,
       sinks 1.0/0.5 um): alpha of eq_gms was never negative, so the n1-n2 common-mode loop was
       positive feedback, and at ss and trim 31 n1 had right-half-plane poles (CMFB margin 0 deg).
     - serious
     - The cancelling diode and sinks are one unit device (0.42/0.4 um, cascodes 1.26/0.5 um lvt)
       and the ratio is a count: 36 sinks a side against 32 in eq_gm (+1/8), 28 in eq_gms (-1/8),
       G_2b as its own cell eq_gmb (0.42/0.25 um units, +1/8), 2 per diode unit in every slice of
       eq_gmt (0). n1 has a common-mode damper in eq_caps and C2 returns through 100 ohm
       (failure notes 27 and 31). The scheme was worked through by a reviewer with no part in it
       before the cells were drawn (section 9).
     - alpha bench (alpha_residue within -0.011 to +0.005 of the design, alpha_mirror_pole at
       least 412 MHz, full run); cmadmit bench (cm_conductance at least 8.2 uS, cm_capacitance at
       least 723 fF, full run); cmfb bench (cmfb_pm 69.3 to 137.6 deg at every corner, trims 0 and
       31, codes 0 and 15, full run); planted fault gms_residue_sign (alpha_residue must miss)
   * - D2
     - The CMFB ran out of range (n1 OTA at 0.573 V with its sources fully on at ss, trim 31; n2's
       OTA at 1.811 V with its sources off at ff, n2 32 mV from vcm), and the startup bench called
       that static error "not settled" and ran at trim 16 only.
     - serious
     - With the residues of D1 the correction is 10 to 19 uA into n1 and about 2 uA into n2 (cmfb
       bench on the schematics, failure note 28). The
       range is a row (cmrange), start-up runs at trims 0 and 31 with each segment judged against
       its own end level and the static error from vcm as a row of its own, and a 300 mV
       common-mode step at the source through the application's coupling is a row. Failure note
       26 corrected (note 28).
     - cmrange bench (cmfb_room at least 177 mV, full run); startup bench (startup 4.45 to
       4.56 us, cm_error at most 2.6 mV, full run); cmstep bench (cm_step_300mv at most 0.44 us,
       full run); each made to fail on purpose (doc/runs, bench checks)
   * - D3
     - The tower floorplan puts 690 fF per side on n1 and 460 fF on n2 in wiring, and n2p has a
       loop that n2n lacks.
     - serious
     - Not repaired here: it comes with the compact floorplan.
     - not yet run
   * - D4
     - The f0 rows read the tester's own -90 deg point, so they could not see the cells' excess
       phase.
     - serious
     - The trim bench fits two poles and a delay to the response of n2 to a difference current
       into n1 (eqtools/polefit.py, tests on a known biquad and on garbled records) and reads f0,
       Q and the gap of the tester's point from that fit. Three attempts to close the gap by
       reducing the excess phase failed (doc/attempts, f0_gap_1 to _3); the rows stay pending.
     - trim bench (f0_gap -19.1 to -21.9 %, f0_trim, f0_pvt and q_factor missed, full run);
       test_polefit; pending list
   * - D5
     - The extraction divided every merged device's junction area by M, also where Magic had
       written per-finger areas, so 12 internal nodes had 16 to 64 times too little junction.
     - serious
     - layout/extract.tcl writes the areas with `ext2spice -d` and shares each node's area and
       perimeter among its devices by width from the drawn geometry (eqtools/junctions.py).
     - test_extract (every extracted device's area per width within the range of its drawing,
       with known and broken cases); core run (pex)
   * - D6
     - The core bench fed fixed tt currents, so at ss its bias left an eq_gm replica out of triode
       and the core row had no figure at ss.
     - serious
     - benches/core.sp biases the core from eq_bias and eq_dac themselves and trims by code.
     - core bench (core_boost_span 11.8 dB at ff, 12.3 at tt, 13.1 at ss, core run); the row is
       still reported open there, because eq_bias and eq_dac have no layout yet (pending list)
   * - D7
     - The lvt followers of eq_buf rested at 0.253 V at ss, trim 31, and the code-0 NRZ edge took
       their sinks 136 mV out of saturation.
     - serious
     - Native followers nfet_03v3_nvt 20/0.5 um near Vgs = 0, sinks 3.6 times the diode; the
       tester's buffer phase (-1.32 deg) rerun from the buffer's block run, the slicer's offset
       rerun behind the new followers, and the eye bench's clock moved by the slicer's aperture
       at the new output common mode (failure notes 35 and 37).
     - edge bench (edge_sink_headroom at least 537 mV, edge_slicer_decisions 0, full run); buffer
       bench; slicer bench (slicer_offset)
   * - D8
     - Within one half the triode devices MT0, MT1 and MTI lie apart along a row, so a linear
       gradient gives offset that mismatch sampling cannot see.
     - moderate
     - Not repaired here: it comes with the compact floorplan.
     - not yet run
   * - D9
     - K_z was read from the gain at 300 MHz, where it still falls, and the offset bench held trim
       16 while the tester picks 14 at tt.
     - moderate
     - K_z is sqrt(gm4 / gmax) from the cells' transconductances at the code applied (dac bench);
       the offset bench runs each sample at the code that the tester's criterion gives it.
     - dac bench (kz15 0.234 to 0.254, kz0 0.929 to 1.012, full run); offset bench
   * - D10
     - The boost steps run from 0.09 dB to 4.6 dB, so code 14 gives only 10.1 dB.
     - moderate
     - Beyond the specification; not built.
     - none

9 Independent review of the common-mode scheme
----------------------------------------------

Before the cells' layouts followed the scheme of D1, a reviewer with no part in it was given the
specification, the plan and the new schematics, and worked the common mode through them at ss and
trim 31 and at ff and trim 0, with runs of the schematics. The findings are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff and trim 31 a 300 mV common-mode step at the source latched the core: the 0.42 um
       cascodes of the cancelling mirror passed the drain difference to the mirror and the
       correction could not bring n1 back.
     - serious
     - Diode and sink cascodes 1.26/0.5 um lvt in eq_gm, eq_gms, eq_gmb and every slice of
       eq_gmt (failure note 32).
     - cmstep bench at every corner and both trim ends (cm_step_300mv, full run)
   * - F2
     - The step bench ended where the nodes stopped moving, which a latched node also does.
     - moderate
     - The end level of each node must lie within 20 mV of vcm as well.
     - cmstep bench
   * - F3
     - The reviewed copy held layouts older than the schematics.
     - minor
     - The layouts were redrawn to the schematics in the project before its sign-off runs; DRC and
       LVS of the core configuration hold layouts and schematics together.
     - core run (drc, lvs)
   * - F4
     - The CMFB range ended at a fixed 5 mV of common-mode movement, which at ff is reached well
       inside the range because the loop gain there is lower.
     - moderate
     - The end of the range is where the node moves more than 10 times faster with the forced
       current than at zero, or more than 20 mV in all.
     - cmrange bench (cmfb_room at least 177 mV at ff, full run)
   * - F5
     - The start-up bench's static-error figure did not agree with the end levels of n1 and n2 that
       it printed for each segment.
     - moderate
     - cm_err_mv is the largest end level of n1 and n2 from vcm, in mV, over every segment at both
       trim ends, as printed.
     - startup bench (cm_error, full run)

10 Findings after the common-mode repairs
-----------------------------------------

Later findings and what covers them are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The gmloop bench never opened G_1a or G_2b; G_2b, whose loop runs through n2, had 45.3 deg
       at ff, trim 31.
     - serious
     - Every cell opened; G_2b's divider and PMOS cascodes shortened (failure note 38).
     - gmloop bench (gm_loop_pm, CI run of 5fefa44)
   * - E2
     - With the trim code held, boost at code 15 fell to 13.63 dB at ff, -40 C, 1.98 V; the cells'
       gm rises about 4 % over the supply.
     - moderate
     - Supply feed RF into Vb1 (failure note 40); still missed after three attempts.
     - trim bench (boost15_pvt, CI run of 5fefa44)
   * - E3
     - README's results claimed the servo row met from two cells, left out the boost row across
       supply and temperature, did not say which netlist each row used, and never gave the
       reference current.
     - moderate
     - README section 2 gives every row's netlist and both rows; section 1 the reference current.
     - README, from the CI run of 5fefa44
