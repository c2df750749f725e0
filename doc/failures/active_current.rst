Active current over its limit with the equaliser's delay chain
==============================================================

The whole CI run of commit 04bc193 in a clean clone failed active_current at tt with 160.3 uA
against 160 uA, where the first cut had 131 uA.

Cause: the equaliser's release chain (an inverter, one dlygate4sd3, four dlymetal6s6s and a nand2)
switches at every clk edge, and its extracted cells carry their internal capacitance. The active
bench with the chain removed gave 148.5 uA, so the chain drew about 12 uA, and the larger latch and
its wiring most of the rest. With the kit cells' schematics the bench gave 160.3 uA as well, so
their extraction was not the cause. A preamplifier tail of 6.75 times the bias diode in place of
7.5 gave 153.0 uA, but the gain reached by t_sae at ff fell to 2.92 against the core row's 3.

Fix: two dlygate4sd3 and one dlymetal6s6s, which release at 1.58 ns at tt, 1.59 ns at ss, 1.17 ns
at ff, 2.48 ns at sf and 1.34 ns at fs, 0.2 to 0.8 ns earlier than before at ss, ff and fs. The
active bench gave 155.1 uA at tt, the core's row 3.11 at ff, and the sense delay at ss, -40 C
1.11 ns (`signoff sim`, one run each, on the work tree of commit 4373174 before it was committed).
The 300-sample offset figures are from commit 9a38005, with the longer chain, and were not run again.
