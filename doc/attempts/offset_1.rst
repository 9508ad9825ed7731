..
   ---------------------------------------------------------------------------
   offset_1.rst   Output offset, first attempt
   ---------------------------------------------------------------------------

Output offset, attempt 1
========================

The first transistor cut of eq_gm used cancelling sinks of 0.42/0.15 um fingers. The offset bench
(30 fixed-seed samples at tt, schematic) gave a sigma of 26 mV and a 3 sigma band of -73 to +83 mV
against the limit of +-30 mV. The short sink fingers, at high gm/I, were the worst matched devices.
