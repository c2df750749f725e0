Preamplifier loads at the old current density
=============================================

The first sizing of the load current sources kept the diode and cross-coupled devices at the current
density of the design before them (diode 6 um by 0.7 um, cross 3.6 um, K = 0.6, sources carrying
about half of each side's current), so that their Vsg and the output common mode stayed. On the
gain bench at sf without mismatch the input pair's headroom through the latch's decision was 0.034 V
(0.040 V with the sources at 55%), against the row's 0.05 V, while the gain at t_sae on read35 was
4.08 at ff and 3.82 at fs. These runs used the schematic core with the extraction's wire loads.

Cause: the sources carry the common mode as a current, so the output's common-mode conductance is
the loads' alone, half of what it was. The latch's kick at sae_g's rise, a charge through the latch
input devices' gates, then pulls the outputs down further, and the static margin at sf (0.10 V)
did not grow.

A second step at 1.5 times the width (9 um and 5.4 um) with the sources at 60% gave 0.077 V at the
decision but a gain of 12.0 at tt, and 30 samples at sf with the loads at 7.5 um and 4.5 um ranged
to 15.1 V/V, past the gain row's 15: in moderate to weak inversion a 6 to 9 mV threshold mismatch
on the low-threshold loads moves a side's K by tens of percent.

Fix: the loads at a lower density and larger area (diode 9.1 um, cross 5.2 um, L = 0.7 um) with
K = 4/7, the sources at about 60% of each side's current. 30 samples at tt and sf then gave a gain
of 8.8 to 13.8 V/V and a least headroom at the decision of 0.064 V. The price is output capacitance:
the gain at t_sae without mismatch fell to 3.61 at ff and 3.37 at fs.
