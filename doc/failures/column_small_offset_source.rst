Offset source against the small-signal column's reads
=====================================================

The column bench with a ramping cell signal must be able to fail: a read is made wrong by an offset
at the preamplifier's input a little larger than the signal there. The run was made at sf, 1.62 V,
-40 C, with no mismatch, on a copy of the column deck with the level wordline of the corner
(0.689 V), the deck that runs as column_ramp.

A source between the bitline and the core's bl pin did not act on the reads. The precharge sits in
the core, so while clk is low it sets the core's side of the source to vdd and the cell's side
follows, and the core saw 35.0 mV at sense enable for sources of 0, 30, 38 and 45 mV.

The copy therefore runs the core from its schematic blocks with the drawn core's wire loads, and the
source sits between the precharge and the input pair's gate on bl. It opposes the read of cell 0 (a
1) and, switched while clk is low in the write cycle, the read of cell 1 (a 0). Without the source
the differential at sense enable was 33.1 mV. A source against the read takes the preamplifier's
output down, and with it the share of the cell's signal that the input pair's gate-drain capacitance
takes back, so the bitline differential at sense enable grows with the source:

| Source (mV) | Bitline differential at the release (mV) | At sense enable (mV) | At the input pair (mV) | Preamplifier output at sense enable (mV) | Reads |
|---|---|---|---|---|---|
| 0 | 25.6 | 33.1 | 33.1 | 170.9 | right |
| 45 | 27.2 | 58.2 | 13.2 | 35.2 | right |
| 54 | 27.5 | 63.4 | 9.4 | 8.4 | right |
| 57 | 27.6 | 65.1 | 8.1 | -0.7 | right |
| 60 | 27.7 | 66.8 | 6.8 | -9.9 | both wrong |
| 70 | 28.1 | 72.5 | 2.5 | -41.4 | both wrong |

The figures are those of the read of cell 0; the read of cell 1 was within 1.3 mV of them. Both
reads turn wrong between 57 and 60 mV, which is a little below the bitline differential at sense
enable in the same run and 27 mV above the one without the source. The preamplifier's output follows
the input over the whole window from the release, when the source outweighs a cell differential of
only 28 mV, so a read can be wrong while the input pair still sees the right sign at sense enable.

The copy was run by hand with ngspice in batch mode on the deck that signoff wrote for the corner,
sources of 0 to 90 mV in one run each, and measured with copsa.measure.
