..
   ---------------------------------------------------------------------------
   kz15_mismatch.rst   K_z and boost at code 15 under mismatch
   ---------------------------------------------------------------------------

K_z and boost at code 15 under mismatch
=======================================

1 Run
-----

At code 15 only slice group 0 of eq_gmt carries current, so gm4 is one slice and loses the
averaging of the sixteen slices that it has at code 0. The run gives the spread of gm4 there as the
spread of K_z at code 15 (kz15) and of the boost at 20 MHz over DC (boost15), on the schematic
netlists at tt (1.8 V, 27 C) with the kit's mismatch, seeds 1 to 30.

Two benches were used:

- the dac bench, `signoff sim signoff/boost.toml dac --corner tt --samples 30`, which prints kz15
  from the biquad's own transfer at n2, sqrt(|H(1 kHz)| / |H(300 MHz)|);
- a deck of the same circuit and seeds outside the project (build output only), with the boost code
  at 15 and the trim code held at 16 (the code that the tester search finds at tt). One AC run gives
  kz15 by the dac bench's formula, boost15 as 20 log10 of the gain from the pins to the outputs at
  20 MHz over 1 kHz (the trim bench's method), and the drain currents of the DAC unit, of the Iz
  copies, servo PMOS and leg PMOS of slice group 0, of the legs of the groups that are off and of
  G_2a.

Sample 29 powered up with G_2a cut off (kz15 = 3.80) before the fix of section 3. It is the sample
that also failed the offset bench, and it is left out of the figures before the fix.

2 Results before the fix
------------------------

The figures of the first cut, from the deck, are given in the table below.

==================================  =========  ==========================  ====================
Samples                             Count      kz15                        boost15 (dB)
==================================  =========  ==========================  ====================
Working samples                     20         0.2595, sigma 0.0083,       16.96, sigma 0.48,
                                               0.2436 to 0.2734            16.21 to 18.05
Half of slice group 0 dead          9          0.167 to 0.198              21.46 to 23.87
All samples but 29                  29         0.2359, sigma 0.0369        18.71, sigma 2.72
==================================  =========  ==========================  ====================

The samples with a dead half were seeds 2, 6, 14, 18, 19, 20, 21, 25 and 30, six on the p half and
three on the n half. With one half carrying no current gm4 is halved, so kz15 falls by the square
root of two and boost15 rises by about 5 dB. kz15 stays under its limit of 0.3 in every sample, but
the boost code no longer maps to one boost.

3 What sets the spread
----------------------

The largest term was the dead half. In those samples the bias loop of the half (mirror MM, cascode
diode MC1 on vcn, cascode MC0 on a0) rested at the current of its start-up sinks, with vcn near
0.2 V and a0 near 1.2 V against 0.80 V and 0.83 V in a working half (seed 2, operating point at
tt). The sink on a0 turned the mirror on just far enough to feed the equal sink on vcn, which left
the cascode diode with no net current. Which state a half reached depended on the mismatch of two
single 0.3 uA sinks and of the single-unit mirror, so it was a matter of chance at code 15, where
slice group 0 is one unit. The sink on vcn is now twice as long (L = 16 um), in eq_gm and in every
slice group of eq_gmt. In the dead state the mirror then feeds the diode about half a sink current,
vcn rises and the loop starts. The cascode diode now carries half a sink current more than the
other two cascodes, the same in both halves and in every cell. That half sink current adds to Iz in
the difference of the two triode currents, so gm rises by about I_st / (2 Iz), 3 % in eq_gm and in
every slice alike, and K_z does not move.

In the working samples the log of kz15 squared has a sigma of 6.4 %. The terms of gm4 measured in
each sample are listed below with their sigma and their correlation with that log.

==============================================  ==========  ===========
Term of gm4 (slice group 0)                     Sigma       Correlation
==============================================  ==========  ===========
Leg over servo current, mean of the halves      5.6 %       +0.73
Servo current over Iz (triode and cascodes)     6.2 %       +0.30
DAC unit current                                2.1 %       +0.46
Iz copy over the slice's pin diode              2.1 %       +0.39
Leg current left in the groups that are off     5e-9 of the slice's leg current
==============================================  ==========  ===========

After the dead state, the slice's own servo and leg PMOS (two and four units of 0.525/0.4 um) set
the spread. The DAC unit and the Iz copy come next, and the groups that are off leave no current.

4 Results after the fix
-----------------------

Both benches were run again with the longer sink, on the same seeds. The dac bench's kz15 and the
deck's agree within 1e-4 in every sample. The figures are given in the table below.

==================================  ==========================  ==========================
Figure                              Before (20 working)         After (30 of 30 working)
==================================  ==========================  ==========================
kz15, dac bench                     not run                     0.2587, sigma 0.0069,
                                                                0.2427 to 0.2709
kz15, deck                          0.2595, sigma 0.0083,       0.2588, sigma 0.0069,
                                    0.2436 to 0.2734            0.2428 to 0.2709
kz0, dac bench                      not run                     1.033, sigma 0.010
boost15 at trim 16, deck            16.96 dB, sigma 0.48,       16.23 dB, sigma 0.40,
                                    16.21 to 18.05              15.53 to 17.23
Samples with a dead half            9 of 29                     0 of 30
==================================  ==========================  ==========================

No sample has a dead half any more, and sample 29 powers up in the working state as well. The
sigma of the log of kz15 squared in the working samples is 5.4 %. The slice's own leg over servo
current is still its largest term (sigma 6.0 %, correlation +0.57), ahead of the DAC unit (2.5 %)
and the Iz copy (2.1 %). kz15 stays at least 4 sigma under its limit of 0.3.

The boost figures are taken at trim code 16 and are not trimmed. Their mean fell by 0.7 dB with
the fix, and the same deck without mismatch gives 17.00 dB before and 16.25 dB after, which is the
3 % rise of gm (f0 higher at a held trim code). The trim search takes it up as a lower code. The
trim bench has not been run on the new netlists, so the trimmed boost and the trim codes at ss and
ff are still to be shown.
