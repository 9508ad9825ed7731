..
   ---------------------------------------------------------------------------
   offset_2.rst   Output offset, second attempt
   ---------------------------------------------------------------------------

Output offset, attempt 2
========================

The sinks became single 0.42/0.8 and 1.0/0.8 um fingers per slice. The offset bench (30 samples at
tt, schematic) gave a sigma of 10.2 mV and a 3 sigma band of -29.8 to +31.4 mV, one side just
outside +-30 mV. A sensitivity run (each transistor's threshold moved by 1 mV in turn, output
offset read from the operating point) put 40 % of the variance in the servo PMOS of G_2a and of the
tunable cell, 20 % in their output legs and 16 % in the input triode devices. Larger servo devices
would load the servo node, whose bandwidth already sets the excess phase of gm.
