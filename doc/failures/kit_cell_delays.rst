Equaliser release sized on the kit cells' schematics
====================================================

The output equaliser's release chain in copsa_wake (an inverter, two dlygate4sd3, eight
dlymetal6s6s and a nand2) was sized on runs of signoff/copsa.toml, which simulated the kit's
standard cells from their schematics. It released 2.08 ns after clk rise at tt there. The first run
of the core's own row in signoff/copsa_core.toml, whose kind simulates the kit cells from their
extracted layouts, gave a gain at t_sae of 2.01 at tt, 0.29 at ss and 0.57 at ff, against 3.4 at tt
from read35 in signoff/copsa.toml.

Cause: the kit cells' schematics carry no junction areas and no wiring capacitance. A deck that
wrote the time of each tap after clk rise (a bench run once through each configuration and not
kept) gave the chain's end at 2.04 ns at tt on the schematics, and at 3.32 ns at tt, 4.52 ns at ss
and 2.53 ns at ff on the extraction: at ss the equaliser still held the outputs together at sae.

Fix: signoff/copsa.toml now lists every kit cell that the macro and its benches use with
parasitics = "c", so the macro's rows simulate the kit's extracted cells as signoff/copsa_core.toml
does, and the chain is sized on them. Two dlygate4sd3 and three dlymetal6s6s released at 3.17 ns at
sf, 0.62 ns before sae, since dlygate4sd3 is slowest there; one dlygate4sd3 and four dlymetal6s6s
release at 1.74 ns at tt, 2.38 ns at ss, 1.33 ns at ff, 2.53 ns at sf and 1.55 ns at fs, with sae_g
at 3.74 to 3.81 ns. The core's row then gave a gain at t_sae of 3.70 at tt, 3.41 at ss and 3.05 at
ff, and the sense delay at ss, -40 C was 1.08 ns (`signoff sim signoff/copsa.toml delay --corner
ss`), all on the work tree of commit 6fe234d before it was committed. Every figure of the macro
before that commit was taken with the kit cells' schematics. The chain was later cut to two
dlygate4sd3 and one dlymetal6s6s for the active current (note on the active current).
