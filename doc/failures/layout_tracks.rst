Shorts and spacing in the latch rows of the layout script
=========================================================

When the latch's pairs went to L = 0.25 um and were first interleaved, LVS of copsa_core reported
op_n shorted to on_n, and after that outp shorted to outn. Once the pairs were at L = 0.35 um, the
KLayout and Magic DRC decks reported diffusion spacing under 0.27 um in the latch PMOS row.

Cause: the row builder puts nets that share a met2 track on one bus, whose span runs from the
leftmost to the rightmost via of each net. Shared tracks only work when each net stays on its own
side of the axis. The interleaved PMOS row (op_n, vdd, on_n, vdd, op_n) and the interleaved input
row (xp, xn, xn, xp) put one net's vias on both sides of the other's. The longer gates then made
the PMOS islands at plus and minus 1.0 um wider than their pitch allowed.

Fix: in each latch row, one net stays on each side of the axis and shares its track with its
partner. The PMOS islands moved to plus and minus 1.1 um. DRC and LVS of copsa_core then passed
(`signoff run signoff/copsa_core.toml`, on the work tree before commit 6fe234d). The input pair was
later drawn mirrored in any case, for the coupling that the note on the systematic offset from the
latch's wiring describes.
