Placement of pbias's cancelling device and the source_on inverter
=================================================================

The revised preamplifier added a cancelling device on pbias (xpcancel) and an inverter that drives
its source and drain (source_on) from source_off. Each arrangement below was drawn on the first
frozen device list (sources of 14 um in fingers of 1.75 um, a minimum inverter) and run with
`signoff run signoff/copsa_core.toml --only drc,lvs,pex` on the work tree.

1. The cancelling device and the inverter's pull-up in the loads' n-well, the pull-down in the tail's
   block, source_on and source_off on trunks side by side at 7.6 and 8.4 um on both sides. DRC and
   LVS were clean, but source_on carried 30.7 fF and source_off 20.5 fF of wiring, 9.9 fF of it
   between the two, and the two extra rows lengthened the outputs' trunks (outp 20.25 fF).
2. The cancelling device and the pull-up in an n-well block of their own above the tail's block,
   so that source_on stays short, with pbias and source_off each on one trunk at 7.6 um on opposite
   sides. outp fell to 19.49 fF, but the trunks coupled unequally to the bitlines' trunks 2.4 um away:
   source_off 0.81 fF to blb against 0.09 fF to bl, and pbias 1.59 fF to bl against 0.54 fF to blb.
3. Both nets on both sides at 6.4 and 7.6 um: symmetric, but 4.3 fF from source_off to pbias, enough
   to kick pbias by several millivolts at each edge.
4. The new n-well block first sat 0.8 um below the input pair's block, and Magic reported its n-well
   0.62 um from the thick-oxide ring's tap (hvi.5 with nsd/psd.5, 0.825 um). A trunk at 6.4 um also
   ran within 1.2 um of a capacitor's bottom plate (capm.2b_a) once the capacitors sat above the loads.

Fix: the capacitors sit in the gap between the latch and the loads, which only the outputs' and the
bitlines' trunks cross, the gap below the input pair is 1.1 um, and the loads' block puts the diode
array first and the sources last, nearest the trunks' way down. pbias runs at 3.6 um and source_off at
7.6 um on both sides, with the bitlines' trunks between them. DRC and LVS are clean. pbias carries
22.4 fF, source_off 15.7 fF and source_on 6.3 fF, 0.38 fF of it between pbias and source_off. outp and
outn carry 19.74 and 20.04 fF, of which 1.23 and 1.28 fF is pbias where it crosses the outputs' buses
and 0.16 fF source_off.
