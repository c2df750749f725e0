Source values lost between transients
=====================================

The offset bench sets each read's bitline differential by altering the end point of the bitline
sources' pwl, in place of alterparam and reset. In its first form the base pwl vectors were read
after the operating point, and the bisection then gave -29.985 mV at tt, 1.62 V, 125 C, the low end
of its bracket, with "RHS invalid" and "no such vector" for every read. The sources were never
altered, so every read was made at the differential of the deck, 0 mV, and read a 1.

Cause: a vector made by let belongs to the plot that is current, and each analysis opens a plot of
its own. Vectors made after the operating point are out of reach once the first transient has run.
A vector that already exists in the constant plot, made by let before any analysis, is assigned in
place and stays in reach.

Fix: every vector that the control section carries from one analysis to the next (base pwl vectors,
masks, bracket ends, window points) is made before the first analysis. The offset bench then gave
-0.0732 mV on the same deck, as the deck with reset does, and the offset, read35, gain and hysteresis
benches agree with their earlier form on ten samples at two corners each.

The run was a hand run of the offset deck that signoff wrote for tt at 1.62 V and 125 C, with the
new control section.
