Column signal spread with a level wordline
==========================================

The column_ramp reads (the column_small reads with each wordline held on from 0.2 ns after clk rises
until 0.2 ns before sae's earliest edge) run at a level set at each corner with no mismatch for about
35 mV at sense enable:

| Corner | Wordline level (V) | Differential at the release (mV) | At sense enable (mV) | Input pair Vds less Vdsat at the decision (V) |
|---|---|---|---|---|
| tt | 0.727 | 15.0 | 34.8 | 0.193 |
| ss | 0.867 | 22.5 | 34.6 | 0.134 |
| ff | 0.584 | 12.1 | 35.3 | 0.226 |
| sf | 0.689 | 25.5 | 35.0 | 0.015 |
| fs | 0.772 | 11.2 | 35.2 | 0.371 |

These levels are close to the access device's threshold, where the cell's current follows its own
threshold mismatch. Over 30 samples at sf the lesser differential at sense enable ranged from 1.2 to
44.3 mV, 24 samples below the 30 mV of column_small_signal, and at ss from 1.8 to 42.9 mV, 24 below.
Ten samples at tt gave 2.5 to 34.2 mV, nine below. Sample 3 read one cell wrong at all three
corners, with 2.8 mV at sense enable at sf, less than the sense path's offset. The spread is the
cell's, not the bench's: the differential at the release, before the preamplifier amplifies, spread
from 1.0 to 32.5 mV at sf.

The input pair's headroom through the latch's decision, held at 0.05 V by
column_ramp_headroom_decision, was 0.008 to 0.038 V over the same 30 samples at sf and 0.121 to
0.164 V at ss. Its vdsat comes from a replica of one drawn finger at the extracted core's node
voltages, since the extraction renumbers the core's devices.

Not fixed: the level wordline can't hold a signal of 30 to 60 mV over the cell's own mismatch, so it
runs as the bench column_ramp beside column_small, whose short full-level pulses keep its rows. Its
rows column_ramp_reads (at sf, ss and tt) and column_ramp_headroom_decision (at sf) stand in
``signoff/pending``. The levels and the first table come from `signoff sim signoff/copsa.toml
column_small --corner C --samples 0` on the level wordline before it moved to column_ramp, the
spreads from the same command with `--samples 30` at sf and ss and `--samples 10` at tt.
