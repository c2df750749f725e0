pbias kicked by the load sources' drain switches
================================================

The first cut of the load current sources switched each source off by a PMOS in its drain and had
nothing else on pbias. In 100 MHz steady state at tt, pbias rose 52 mV as the switches opened at clk's
fall and fell 70 mV as they closed, and sat 22 mV low at the equaliser's release (a copy of the nbias
bench that writes pbias's waveform, run at tt on the schematic core with the extraction's wire loads,
not kept).

Cause: with its switch open a source's drain rises to vdd, so the source falls into triode and its
channel charge grows by about a third of W L Cox Vov, drawn through pbias; it gives the charge back
when the switch closes. The reference's 2.5 uA restores pbias through about 0.3 pF of gates with a
time constant of several nanoseconds.

A cancelling pfet_01v8 with its gate on pbias and its source and drain on the complement of
source_off, driven by a minimum inverter, overcame the kick at the opening edge but left a dip of
50 mV at the closing edge: the inverter's 0.42 um pmos charged the device's channel over about 1 ns,
while the sources leave triode within 0.1 ns.

Fix: the cancelling device at a quarter of the two sources' gate area (8.4 um by 1 um, in fingers of
the sources' width) and an inverter of 2 um and 1 um. pbias_error_pct then gave 0.18% at tt and 0.17%
at ss on the same deck, against 0.53 to 0.68% with the minimum inverter.
