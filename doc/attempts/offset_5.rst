..
   ---------------------------------------------------------------------------
   offset_5.rst   Output offset, fifth attempt
   ---------------------------------------------------------------------------

Output offset, attempt 5
========================

1 Starting point
----------------

The cancelling mirrors of the common-mode repair are built of one unit device, 0.42/0.4 um, and
the buffer's followers became native devices (failure notes 27 and 35). The full sign-off run
on the extracted core then read the output offset at -32.2 to +31.4 mV (3 sigma of 30 samples at
tt, each sample at its own tester code, sigma 10.6 mV), against the row's 30 mV. The same bench on
the schematics (`signoff sim signoff/boost.toml offset --corner tt --schematic --samples 30`)
read -38.0 to +47.0 mV (sigma 14.2 mV). The extracted core's devices are other instances than the
schematic's, so the kit draws other mismatch values for them, and the two sets of 30 samples are
not paired.

2 Breakdown by device
---------------------

Attempt 4 weighted each device from one .noise run with a 1 ohm resistor in series with every
gate. That method is not sound: with a single frequency point, the integrated noise that it read
gave gains up to four times too high for the devices of small multiplicity (a slice group of
eq_gmt: 0.268 against 0.072 V/V from a DC step of its gate), so its table of shares is not used
here. The weights below are the small-signal gains from a voltage source in series with every
gate to outp - outn, each from an AC run at 1 Hz with that source alone at 1 V, on the schematics
at tt, code 0, trim 16, with mismatch off (the DC steps of four gates agreed with these gains to
0.5 %). A device's share is its gain times its threshold sigma, A / sqrt(W L m) with the kit's
vth0 slopes (3.36 mV um for nfet_01v8, times 1.25 for its small sizes, 5.46 for nfet_01v8_lvt,
5.86 for pfet_01v8, 10.89 for pfet_01v8_lvt, 6.0 for nfet_03v3_nvt). The kit also varies toxe
and voff, which this sum leaves out, so it reads 7.8 mV against the 14.2 mV of the samples. The
largest terms, with both halves of a cell and all five slice groups of eq_gmt together, are listed
in the table below.

==============================  ===========  ==========
Devices                         Cell         Share (mV)
==============================  ===========  ==========
Cancelling sinks MNS            G_2a         3.07
Cancelling sinks MNS            eq_gmt       2.90
Servo PMOS MS                   eq_gmt       2.42
Servo PMOS MS                   G_2a         2.42
Input triode MTI                G_2a         2.02
Input triode MTI                eq_gmt       2.00
Leg PMOS MO                     eq_gmt       1.73
Leg PMOS MO                     G_2a         1.73
Followers                       eq_buf       2.35
Correction sources M9, M10      CMFB of n1   1.65
All cells                                    7.81
==============================  ===========  ==========

By cell: G_2a 5.16 mV, eq_gmt 5.05, eq_buf 2.41, the CMFB of n1 1.76, and under 0.1 mV for G_2b,
G_1a, the CMFB of n2, the bias block and the DAC. The cancelling sinks of G_2a and eq_gmt, which
the unit mirrors made small, are now the largest single term. Their current mismatch at a given
current falls as 1 / L, while the mirror's pole falls about as 1 / L squared, and its row holds it
at 300 MHz or more.

3 Attempt
---------

Source degeneration of the cancelling mirror keeps the ratio set by count, if each unit device
gets the same unit resistor: the diode and the sinks of G_2a and of every slice group of eq_gmt got
a resistor of 28 kohm divided by their unit count (0.1 V at the unit current of about 3.5 uA at
tt), on a copy of the schematics' netlists. With gm R near 1, a sink's threshold shift gives half
the current.

The results are compared in the table below (schematics, tt, the same 30 seeds, so the samples
are paired; alpha and cmadmit benches on the schematics at tt).

==================================  ==================  ==================
Figure                              Schematics          With 0.1 V
                                                        degeneration
==================================  ==================  ==================
Offset, 3 sigma band                -38.0 to +47.0 mV   -27.4 to +33.7 mV
Offset, sigma                       14.2 mV             10.2 mV
alpha_mirror_pole, least            422 MHz             294 MHz (missed)
alpha_residue, worst                -0.0078             -0.033 (missed)
cm_conductance, least               12.5 uS             9.2 uS
==================================  ==================  ==================

The degeneration lowers the diode's effective transconductance by the same factor as the sinks'
mismatch, so the mirror's pole fell below its row and the residue at 30 MHz left its band. The
attempt was not kept.
