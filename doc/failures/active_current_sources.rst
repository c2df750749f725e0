Supply current with the load sources
====================================

With the load sources, their pbias reference and boost, the tail back at 75 uA and source_off, the
active bench at tt gave 165.7 uA against the specification's 160 uA, and one wrong read. Both runs
used the schematic core with the extraction's wire loads.

The wrong read was the bench's. The active bench judged every read whose cycle ended with ready
high, so it judged the read of the cycle at whose clk fall ready rose, in which the column's
wordlines were still blocked and q was still forced low; with the pbias boost ready rose one cycle
earlier, on a cycle that expected a 1. The bench now judges the reads from the first cycle whose clk
rise finds ready high, through a kit flip-flop clocked by clk.

A copy of the active deck with an ammeter in each block's supply (not kept) split the current as
follows, against the design before the sources (the margin revision's review):

.. list-table::
   :header-rows: 1

   * - Block
     - Before the sources (uA)
     - With them, tail off at clk's fall (uA)
   * - copsa_core, bitline restore included
     - 108.9
     - 110.4 (after the first fix below; 22.3 restore)
   * - copsa_release
     - 15.4
     - 23.0
   * - copsa_wake
     - 17.3
     - 16.7
   * - copsa_bias
     - 1.7
     - 5.4
   * - copsa_srlatch
     - 5.9
     - 5.3

Cause: the restored tail current (about 4 uA), the pbias reference and detector (3.6 uA), the gates
on source_off and the pbias cancelling device's channel, charged every cycle (about 10 uA), and the
tail's cancelling device at 5.6 um.

Fix: the tail and the sources go off at the latch's decision (nand of op_n and on_n) rather than at
clk's fall, which gave 160.7 uA, and the tail's return ramp at 4.9 uA, so the tail comes back 2.2 ns
after clk's fall at tt rather than 2.0 ns, with the sources 0.9 ns after it. Two further cuts were
undone. Shortening the sources to L = 0.7 um halved the cancelling charge and saved 1.2 uA, but the
sources' gds took the gain at ff down to 6.4 V/V and the gain at t_sae at fs to 3.10. Switches of
1 um saved about 0.5 uA but left the sources 11 mV above Vdsat at ff, with the gain at t_sae at fs
at 3.12.
