Load source ratio lost to narrow-width effects
==============================================

The first load sources were single pfet_01v8 of 11 um by 1 um against a 1.375 um reference diode,
a ratio of 8. At tt the sources carried 10.2 uA for the reference's 2.13 uA, a ratio of 4.8 (the
gain bench's operating point, printed by a copy of its deck and not kept).

Cause: the kit's continuous models carry the threshold's and mobility's width dependence, and a
1.375 um device is far into it against an 11 um one.

Fix: each source is eight fingers of the reference's own width (nf = 8 in the netlist, fingers of
2.1 um against a 2.1 um reference in the final sizes), which gave a ratio of 7.9 at tt.
