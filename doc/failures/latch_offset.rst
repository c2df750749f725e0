Latch offset at ff and fs
=========================

The first whole run, made before commit 9407771, gave an offset sigma of 6.1 mV at fs and over
5 mV at ff (30 samples), against about 3.5 mV at tt. At the hot, high-supply corners the
preamplifier reaches a gain of only 4.3 to 4.5 by t_sae, so the latch's own offset counts for more
there.

Cause: the StrongARM's regeneration pairs were minimum devices (W = 1 um, L = 0.15 um), whose
threshold mismatch (about 12 mV for the NMOS pair and 21 mV for the PMOS pair) set most of the
latch offset. Eight samples at ff gave 7.05 mV.

Fix: regeneration devices of W = 3 um, L = 0.4 um. The same eight samples gave 2.93 mV at ff
(3.54 mV at W = 2 um, L = 0.3 um). A wider latch input pair (W = 6 um) gained only 0.15 mV more and
was not kept, to hold down the preamplifier's load. The sense delay at ss, -40 C rose from
0.72 ns to 0.93 ns, together with the SR latch's new input inverters.

Both pairs were enlarged again later (inputs W = 6 um, regeneration W = 4 um, L = 0.5 um), as the
note on the offset margin records.

The figures of this note are from runs made before commit 9407771, whose logs were not kept.
