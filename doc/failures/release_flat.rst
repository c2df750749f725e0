Equaliser release flat over the corners
=======================================

The second cut of copsa_release detected the end of its ramp with a pfet_01v8_lvt (W = 0.42 um,
L = 1 um), whose trip point moves little with temperature, and released the equaliser 1.24 ns after
clk at tt, 1.53 ns at ss, 1.27 ns at ff (the kit chain's time there), 1.48 ns at sf and 1.19 ns at
fs. The core's row then gave 2.967 at ff against its least of 3 (`signoff sim
signoff/copsa_core.toml core --corner ff --samples 0`, on the work tree before it was committed).

Cause: with sense enable at the earliest edge of its window, the preamplifier's time constant at ff
leaves the gain at t_sae nearly flat in the release time and below 3 after about 1.05 ns. A deck
that released eq from an ideal edge through a kit nand2_1 (run once a corner and not kept) gave
3.06 at ff for a release at 0.5 ns, 3.01 at 1.1 ns and 2.97 at 1.3 ns, and 2.92 at most at fs. A
flat delay that released ff by 1 ns would have released sf, whose gain has room, earlier than it
needs, where the loads' mismatch is amplified longer.

Fix: the release's detector uses a regular pfet_01v8 (W = 0.42 um, L = 0.5 um), which trips later
at 1.62 V and -40 C, so the release is 0.94 ns at fs, 0.96 ns at ff, 1.09 ns at tt, 1.38 ns at sf
and 1.43 ns at ss, and the core's row gave 3.024 at ff. The tail's detector keeps the low-threshold
device, since its delay should stay flat.
