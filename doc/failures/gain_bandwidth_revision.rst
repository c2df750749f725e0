Current-source loads and neutralisation, first attempt
=====================================================

The preamplifier was given long-channel pfet_01v8 load sources (16.8/1 um a side, eight fingers of
2.1 um) carrying about 60% of each side's current from a pbias mirror in copsa_bias at 1:8, a 2 um
switch in each source's drain on a new source_off from copsa_release, diodes of 9.1/0.7 um and a
cross-coupled pair of 5.2/0.7 um (K = 4/7), the tail at 16 um for 75 uA, a 3 by 3 um MIM capacitor
from each bitline to the opposite output, and the tail and sources off from the latch's decision
rather than from clk's fall. copsa_core was drawn again with all of it (20.86 by 102.15 um, DRC clean
in both decks, LVS clean, the layout fault still caught). It was not landed.

On the extracted core, in single-bench runs on the work tree of that revision:

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed design
     - Revision
     - Command
   * - active_current, tt (uA)
     - 149.3
     - 163.9, over the specification's 160
     - ``signoff sim signoff/copsa.toml active --corner tt``
   * - gain at sae's earliest edge, fs, 30 samples (V/V)
     - 2.69 at worst
     - 2.48 to 2.73
     - ``read35 --corner fs --samples 30``
   * - gain at sae's earliest edge, ff, nominal (V/V)
     - 2.86
     - 2.83
     - ``read35 --corner ff``
   * - offset sigma, ff, 30 samples (mV)
     - 4.63
     - 3.90
     - ``offset --corner ff --samples 30``
   * - power-down current, ff (uA)
     - 1.43
     - 1.82
     - ``powerdown --corner ff``
   * - reads at a 4.5 ns clk high and low time, ss and sf
     - a 10 mV read wrong at ss
     - right
     - ``clock --corner ss``, ``sf``

Cause. The output capacitance did not fall. On the schematic blocks at ff each output carried 129 to
135 fF against 126 to 130 fF before, and gm_in/C stayed at 3.1 per ns: the diodes were kept at a
lower current density for the headroom at sf, so they shrank less than their current, and the MIM
capacitor adds about 15 fF to the output it neutralises (the run without it gave 114 to 120 fF). The
latch's input pair adds about 18 fF. The schematic also overstated the drawn core. Its loads were
single devices of 9.1 and 5.2 um, where the layout draws fingers of 1.3 um, which the kit's models
put in other width bins: at ff, 125 C and the same Vsg seven fingers carry 11% more than one device
of their whole width (8% for the input pair's 5 um fingers against 40 um). Sized on the schematic,
the gain at sae fell from 4.03 to 2.83 V/V on the extraction, about half of it the bins and half the
wiring. The supply current split as copsa_core 107.9 uA (22.5 of it the test bitline's restore),
copsa_release 27.3 (the tail_en driver 9.4, the source_off inverter 6.2, the eq gate 4.7),
copsa_wake 18.2, copsa_bias 5.2 and copsa_srlatch 5.4, from ammeters in a copy of the active deck.

Fix: none landed. The budget and the clocked sensitivities now read a device given as fingers, one
instance each, so the preamplifier can be entered as drawn and sized on the bins the extraction
simulates. The levers left are the output capacitance (the latch's input pair, a partial
neutralisation, the outputs' wiring, which grew to 23.5 fF in the taller core) and the gate charge
of tail_en and source_off in copsa_release.
