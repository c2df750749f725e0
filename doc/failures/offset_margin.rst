Offset sigma over 5 mV once the mismatch draws changed
======================================================

The whole run of commit 9407771 gave an offset sigma of 4.13 to 4.65 mV over the five corners.
Moving the bench supplies and the q load into a shared fixture changed nothing in the circuit, but
the next whole run (CI on a clean clone of commit d0a1e8b) gave 4.47 to 5.05 mV, and 5.05 mV at sf
failed offset_sigma.

Cause: the kit's mismatch is drawn instance by instance in netlist order, so reordering the bench
gave every device a new draw. A sigma from 30 samples scatters by about 13%, and the design sat so
close to 5 mV that the draw decided the row. Against the preamplifier's own trip point, the clocked
offset was 1.3 to 1.4 times the preamplifier's DC offset (2.7 to 3.2 mV), plus 1.0 to 1.8 mV from
the latch, the larger figure at ff and fs where the gain reached by t_sae is lowest.

Attempts, each an offset run of 30 samples at the corners named, made before commit 06a204b (their
logs were not kept):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - diode and cross-coupled loads at twice the area (W = 11.2 and 8.4 um, L = 0.7 um)
     - sf 5.05 to 4.19 mV
     - yes
   * - the same with the tail at 90 uA
     - sf 4.06 mV, input pair margin down to 0.079 V
     - no
   * - the same with the input pair at twice the area (W = 56 um, L = 1.43 um)
     - sf 4.95 mV, time constant 1.8 ns
     - no
   * - loads at three times the area
     - 3.52 to 4.83 mV, ff worst
     - no
   * - latch input pair W = 6 um and regeneration W = 4 um, L = 0.5 um, with the loads at three times
     - ff 4.83 to 4.48 mV
     - no
   * - the same latch with the loads at twice the area
     - 3.78 to 4.43 mV, ff worst
     - yes
   * - K = 0.7 with the loads at twice the area
     - ff 4.34 mV, but sf gain 5.9 V/V against a floor of 5
     - no

Fix: loads at twice the area and the larger latch (commit 06a204b). In the whole run of commit
3827cce the offset sigma was 3.78 to 4.43 mV, worst at ff, the output time constant at ff and fs
about 2.0 ns (budget 2.5 ns) and the sense delay at ss, -40 C 0.99 ns. A sigma near 4.4 mV at the
hot corners leaves little room for extraction, which the drawn core must be judged on.
