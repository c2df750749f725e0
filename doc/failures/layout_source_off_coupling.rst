Coupling of source_off to one preamplifier output
=================================================

When the current sources and their switches were first drawn above the diode loads, on the
provisional device list (sources of 4 um by 2 um, switches of 1 um), the extraction gave 0.48 fF from
outn to source_off against 0.22 fF from outp (`signoff run signoff/copsa_core.toml --only
drc,lvs,pex` on the work tree, DRC and LVS clean). source_off switches at every cycle, so the
difference is a differential kick on the outputs.

Cause: the switches' gate bus lay one track pitch from the upper load row's gate buses, whose
farthest track was outn. The load rows still had their gates facing outwards, as in the earlier
common-centroid array.

Fix: the two load rows face their gate buses towards each other between the rows, and each row's
vdd bus is its outermost, between the outputs' buses and whatever lies above or below the loads.
The same run then gave 0.178 and 0.181 fF. outp and outn carried 18.14 and 18.40 fF of wiring. Most
of the difference is the input pair's, whose ABBA rows couple outn 0.44 fF more to the tail and outp
0.34 fF more to vss; the earlier load array had offset it with 0.19 fF more from outp to vdd.
