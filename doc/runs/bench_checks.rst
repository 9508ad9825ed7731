..
   ---------------------------------------------------------------------------
   bench_checks.rst   Benches of the common-mode repairs made to fail on purpose
   ---------------------------------------------------------------------------

Benches of the common-mode repairs made to fail on purpose
==========================================================

1 Method
--------

Each new row of the common-mode repairs was run once on a copy of the project with a change that
the row must see. The change was made to the copy's schematics with a text edit, the netlists
were rebuilt (`make netlists`), and the row's bench was run on the schematics at tt:
`signoff sim signoff/boost.toml BENCH --corner tt --schematic`. No copy was committed, except the
planted fault of the alpha row, which the sign-off run applies itself.

2 Runs
------

The changes and what each bench printed are listed in the table below. The unchanged figures are
those of the same bench on the unchanged schematics at tt.

==================  ==============================================  ===================  ===================
Row                 Change on the copy                              Unchanged            With the change
==================  ==============================================  ===================  ===================
alpha_residue       eq_gms sinks 36 units a side instead of 28      within +-0.008       0.2506 (missed)
                    (planted fault gms_residue_sign)
cm_conductance      the same fault (cmadmit bench)                  at least 9.6 uS      -6295 uS (missed)
cmfb_room           eq_gm sinks 48 units a side instead of 36       227 to 295 mV        229 to 480 mV (met)
cmfb_room           eq_gms sinks 8 units a side instead of 28       227 to 295 mV        -359 mV (missed)
cm_step_300mv       CMFB output capacitor C3 ten times larger       0.25 us              1.87 us (met)
cm_step_300mv       C3 fifteen times larger                         0.25 us              2.08 us (missed)
cm_error            one transistor of the CMFB's OTA input pair     1.1 mV               48.4 mV (missed)
                    (M6) at twice its width
startup             C3 fifty times larger                           4.56 us              34 us, not settled
                                                                                         (missed)
cm_error            the same                                        1.1 mV               831 mV (missed)
==================  ==============================================  ===================  ===================

With the residue of +1/2 that 48 sinks give in G_2a the room stays at 229 mV or more, because the
correction's range covers that current; the row misses once the residue leaves the correction no
room (eq_gms at -3/4).

The unchanged figures of alpha_residue, cm_conductance, cmfb_room, cm_step_300mv and cm_error are
those of the full sign-off run on the extracted core at tt (the README's run); the schematic runs
of the copies were compared with them, not with a schematic run of the unchanged project.

3 Other rows of the repairs
---------------------------

- slicer_decisions: the full sign-off run before the slicer aperture was measured found one error
  at ss (failure note 37).
- cmfb_pm, startup and startup_ff_cold: the runs of failure note 26 missed them on the earlier
  mirrors (0 deg at ss and trim 31; 34 us at ff).
- core_boost_span: the core bench with fixed tt currents gave no figure at ss (the review of the
  drawn core, D6).

4 Servo loops of every transconductor
-------------------------------------

The gmloop bench, once it opened every transconductor, was run on the schematics before eq_gmb was
changed (`signoff sim signoff/boost.toml gmloop --corner tt`, and ss and ff). It missed
gm_loop_pm on G_2b at tt (50.0 deg at trim 31) and at ff (45.3 deg), with every other cell at
59.7 deg or more, so the row can fail on the cell it names.

5 Boost at code 15 across supply and temperature
------------------------------------------------

The trim bench, once it printed boost15_db at the crossings of the supply and temperature ranges,
was run whole in the sign-off run before the circuit was changed. It missed boost15_pvt at ff,
-40 C, 1.98 V (13.63 dB) and at ss, -40 C, 1.98 V (13.79 dB), so the row can fail where the
specification's ranges meet.
