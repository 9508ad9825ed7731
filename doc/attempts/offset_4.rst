..
   ---------------------------------------------------------------------------
   offset_4.rst   Output offset, fourth attempt
   ---------------------------------------------------------------------------

Output offset, attempt 4
========================

1 Starting point
----------------

The offset bench on the first cut (`signoff sim signoff/boost.toml offset --corner tt --samples 30`,
schematic, seeds 1 to 30) gave 29 samples in the working state, with a mean of +4.1 mV and a sigma
of 10.1 mV. Sample 29 powered up in the wrong common-mode state (-489 mV) and is left out of every
figure here.

2 Breakdown by device
---------------------

In the kit's mismatch model each 1.8 V transistor gets a threshold shift alone, of sigma
A / sqrt(W L m) with W and L in um. A is 3.36 mV um for nfet_01v8 (times the kit's small-size
factor, 1.16 to 1.39 for the devices here), 5.46 for nfet_01v8_lvt, 5.86 for pfet_01v8 and 10.89
for pfet_01v8_lvt. The offset is linear in these shifts at the millivolt level, so the weight of
every device was taken from one .noise run of the offset bench's circuit (tt, code 0, trim 16,
mismatch off) with a 1 ohm resistor in series with every gate. The output noise of each resistor
at 100 Hz, divided by its own sqrt(4kT), is the gain from that gate to outp - outn, and the gain
times the device's threshold sigma is its share of the offset sigma. The resistors carry no DC
current, so the operating point is that of the bench.

Summed in power over all 629 transistors of the macro, the shares give 8.2 mV, against the 10.1 mV
of the 30 samples. Section 4 explains most of the difference. The largest terms are listed in the
table below. Each row holds both halves of a cell, and for eq_gmt all five slice groups.

==============================  ===========  =============  ==========  ==========  ==========
Devices                         Cell         Device         sigma Vt    Gain        Share
                                                            (mV)        (V/V)       (mV)
==============================  ===========  =============  ==========  ==========  ==========
Servo PMOS MS                   eq_gmt       pfet_01v8      2.26        0.99        3.22
Servo PMOS MS                   G_2a         pfet_01v8      2.26        0.99        3.15
Leg PMOS MO                     eq_gmt       pfet_01v8      1.60        1.00        2.31
Leg PMOS MO                     G_2a         pfet_01v8      1.60        1.00        2.26
Followers XM4 and XM5           eq_buf       nfet_01v8_lvt  2.23        0.86        2.69
Input triode MTI                eq_gmt       nfet_01v8_lvt  1.64        0.85        1.98
Input triode MTI                G_2a         nfet_01v8_lvt  1.64        0.85        1.98
Common-mode sinks MNS           eq_gmt       nfet_01v8      1.30        1.05        1.97
Common-mode sinks MNS           G_2a         nfet_01v8      1.30        1.05        1.93
Triode MT1                      both cells                                          1.49
Cascode MCI                     both cells                                          1.44
Cascode diode MC1               both cells                                          1.29
Mirror MMI                      both cells                                          1.24
Triode MT0                      both cells                                          1.15
Servo sink enable MSE2          both cells                                          1.13
Correction sources M9, M10      CMFB of n1                                          0.85
All other transistors                                                               1.78
Total                                                                               8.21
==============================  ===========  =============  ==========  ==========  ==========

The sigma Vt and gain columns are given for one device of the pair in G_2a (16 slices' worth). In
eq_gmt each slice group has its own pair, and the shares of the five groups add up to about the
same figure.

By cell, eq_gmt gives 5.45 mV, G_2a 5.43 mV, the buffer 2.73 mV and the CMFB of n1 0.85 mV. G_1a,
G_2b, the CMFB of n2, the bias block and the DAC give less than 0.05 mV each, as expected from the
integrator at n1.

3 What the breakdown shows
--------------------------

The servo and leg PMOS of G_2a and eq_gmt hold 45 % of the variance, 5.5 mV together. They are
pfet_01v8 at L = 0.4 um and gm/Id = 9.7 (operating point at tt), and their gates make about 130 of
the 175 fF on the servo node, so they set the servo crossover (195 MHz for eq_gm, 191 MHz for a
slice of eq_gmt, gmloop bench at tt). At equal gm/Id, halving their share needs four times their
gate area and cuts the crossover by about three. A trial with 2.25 times the area (L = 0.6 um,
W = 0.7875 um on MS, MO and MK of eq_gm) lowered the share of G_2a's servo PMOS from 3.15 to
2.21 mV and the predicted total to 7.7 mV, but the crossover fell to 117 MHz (gmloop at tt), which
moves the excess phase at 30 MHz from about -9 to -14 degrees. At a fixed crossover the current
mismatch of these devices falls only as 1/L while their overdrive must rise as L squared, and every
millivolt of overdrive is taken from the servo node at ss, 1.62 V, -40 C. The trial was not kept.

The triode devices come next. Four times the area on the triode devices of eq_gmt, on MT1 and MT0
of eq_gm and on the servo sink enable MSE2 predicted 7.9 mV in all, with the longer triode devices
also moving gm. The gates of MTI in eq_gm load n1 and n2, where every 0.1 pF moves f0 and Q, so
that change was not kept either. The common-mode sinks share their gate node with the cancelling
mirror, whose pole must stay at 300 MHz or more, and the buffer followers belong to eq_buf.

A sigma of 3 mV is therefore out of reach for the present cells at the present servo speed. The
buffer followers alone give 2.7 mV. With four times their area (1.35 mV) the two transconductors
could keep about 2.7 mV together, so every term of G_2a and eq_gmt above would have to fall by
about three, which for the servo and leg PMOS means nine times their gate area at equal gm/Id, or
a servo that is no longer loaded by the leg.

4 Slice halves resting in a dead state
--------------------------------------

The kz15 mismatch run (run record K_z and boost at code 15 under mismatch, section 3) found 9 of 29 samples with one
half of slice group 0 of eq_gmt carrying no current. The bias loop of a half (mirror MM, cascode
diode MC1, cascode MC0) rested at the current of its start-up sinks: the sink on a0 turned the
mirror on just enough to feed the sink on vcn, the two sinks being equal, so the cascode diode was
left with no net current and vcn sat near 0.2 V. Which way a half went depended on the mismatch of
two 0.3 uA sinks and of the single-unit mirror. The sink on vcn is now twice as long (L = 16 um)
in eq_gm and in every slice group of eq_gmt, so the mirror always leaves the diode about half a
unit of current and the loop cannot rest there. The diode then carries half a sink current more than
the other two cascodes, which adds to Iz in the triode divider and raises gm by about 3 % in every
cell alike (boost at code 15 and trim code 16, without mismatch: 17.00 dB before, 16.25 dB after).

5 Result
--------

The offset bench was run again with the longer sink on vcn (30 samples at tt, schematic, seeds 1
to 30). Its figures are compared with the first cut in the table below.

==================================  ===============  ===============
Figure                              First cut        Longer vcn sink
==================================  ===============  ===============
Samples in the working state        29 of 30         30 of 30
Mean                                +4.1 mV          +1.9 mV
Sigma                               10.1 mV          7.2 mV
Range                               -12.2 to +21.9   -10.4 to +12.8
3 sigma about the mean (bench)      -284 mV (all)    23.6 mV
Predicted sigma (section 2 method)  8.2 mV           8.05 mV
==================================  ===============  ===============

The three samples that moved most (15, 18 and 22) each had one or two dead slice halves at code 0
before the fix (groups 0 to 2, seen in the operating point at tt), which is why the first cut's sigma
stood above the prediction. Sample 29 powers up in the working state too. The
offset row of the specification (3 sigma of 30 samples within 30 mV) is now met at tt on the
schematic, but the sigma is still more than twice the 3 mV of the plan's budget, for the reasons of
section 3.

The other rows were run once on the new netlists, at the corners given in the table below.

==================================  ================  ==================  ==================
Row                                 Bench, corner     First cut           Longer vcn sink
==================================  ================  ==================  ==================
Noise at 10 MHz, code 0             noise, tt         52.5 nV/rtHz        49.4 nV/rtHz
Noise at 10 MHz, code 0             noise, ss         60.1 nV/rtHz        55.7 nV/rtHz
Servo phase margin                  gmloop, tt        67.1 to 67.6 deg    66.4 to 66.9 deg
Servo crossover, eq_gm and slice    gmloop, tt        195 and 191 MHz     204 and 200 MHz
THD, 200 mVpp, 5 MHz                thd, tt           -70.0 dBc           -70.9 dBc
Supply current                      startup, tt       3.84 mA             3.95 mA
Settling after the supply ramp      startup, tt       4.57 us             4.59 us
==================================  ================  ==================  ==================

The first-cut figures of noise, THD and supply current are those of the sign-off run, the servo
figures are from a gmloop run at tt before the change. The 3 % higher gm accounts for part of the
lower noise. Whether slice halves rested dead in the first cut's runs without mismatch was not
checked. The gmloop, thd and startup benches
were not run at ss or ff, and the trim bench was not run on the new netlists.
