q driven high by a slow latch decision
======================================

At fs, 1.62 V, 125 C, a crossing of the specification's ranges outside the locked corners, the offset
bench with no mismatch gave -4.26 mV on commit 761d3ec, against -0.13 to +1.71 mV at the locked
corners. The preamplifier was not the cause: its outputs differed by about 20 nV at sense enable with
no input. At a 2 mV input for a 0, both latch outputs fell together to about 0.75 V and stayed there
for about 0.5 ns before they parted, and q rose to 1.6 V meanwhile and was still high when it was
sampled 1.25 ns after sae.

Cause: each latch output drove its own inverter ahead of the NOR SR latch, with a threshold of about
0.95 V there. Both outputs below it looked like a set and a reset at once, which leaves both NOR
outputs low and q high. A read that had not decided by the time sae falls would also have left the SR
latch to resolve from that state on its own.

Fix: a set now needs set_n low while reset_n is still high, and a reset the reverse. Each input
inverter switches above the NOR that takes the other side's inverter, so no level common to both
latch outputs can fire either one, and an undecided read leaves q as it was. After its bisection the
offset bench reads 2 mV on the low side of the threshold for 1.75 ns after sense enable and prints
q_glitch_mv, the rise of q that falls back within that read, and the project row
q_no_glitch_hot_low_supply holds it at that crossing. A first form of the figure, the highest q over
every bisection read that ended low, also took the reads a few microvolts from the threshold, which
were still deciding when they were sampled, and read several hundred mV on a sound latch.

The same crossing then showed the latch itself too slow. With its pairs at L = 0.5 um (input W = 10
um, regeneration W = 8 and 4 um), the offset bench with no mismatch gave +5.99 mV on the schematic
and +7.75 mV on the extracted core: a 6 mV read took more than the 1.2 ns to sampling to decide. For
a given gate area the regeneration time goes as L squared. At L = 0.25 um the same run gave -0.01 mV,
but the wider gates lowered the least gain at t_sae by about 4%; at L = 0.35 um (input W = 14 um,
regeneration W = 11.2 and 5.6 um, the same areas) it gave +0.22 mV, and on the same 60 draws at ff
the offset sigma was 4.89 mV against 4.97 mV at L = 0.5 um (`signoff sim signoff/copsa.toml offset
--schematic --corner ff --samples 60`). The latch's pairs are now at L = 0.35 um.

The figures are from offset runs at fs, 1.62 V, 125 C (`signoff sim signoff/copsa.toml offset
--corner fs --at vdd=1.62 --at temp=125 --at vddc=1.62 --samples 0`) on commit 761d3ec and on the
work tree of this change, and from decks that wrote op_n, on_n and q at that crossing and at ff,
whose waveforms were not kept.
