Bitline load in differential mode at sf
=======================================

With the neutralising MIM capacitors sized to the input pair's gate-drain capacitance at tt
(20 fF), the gain bench's cin_diff_ff without mismatch is 88 to 128 fF at tt, ss, ff and fs, but
279 fF at sf (K = 4/7 design; 336 fF with the first sizing), against the 200 fF of row cin_diff_ff.

Cause: the thick-oxide input device's intrinsic gate-drain capacitance grows as its Vds approaches
Vdsat. At tt, ff and fs (Vds 0.46 to 0.73 V) it adds 0.2 to 1.7 fF to the 19.4 fF of overlap, at
ss (0.30 V) 10.5 fF and at sf (0.20 V) 26 fF, so at sf about 25 fF is left uncancelled and
multiplied by the gain.

A larger capacitor does not mend it: cancelling sf needs about 34 fF, which leaves the bitline's
differential load negative at tt, ff and fs, a positive feedback on a floating column. More headroom
at sf helps by about 1.4 fF a millivolt: the load widths that raised the static margin from 0.10 to
0.16 V took sf from 336 to 252 fF. Not mended; the row stays unmet at sf.
