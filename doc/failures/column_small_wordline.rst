Small-signal column wordline
============================

The column_small bench needs the selected cell to develop 30 to 60 mV by sense enable. The column's
cell sinks about 100 uA with its wordline at vddc, which swings the floating bitline by 160 mV in a
wordline pulse of 0.2 ns at tt, so the wordline has to be weaker or shorter than any the other
benches use.

The first setting underdrove the whole read window: the column's and2_1 wordline drivers ran from a
bench supply of 0.9 V, with the request open from 0.1 ns to 1.1 ns after clk rise. At tt the wordline
reached only 0.70 V 2 ns after clk and was still at 0.73 V at sense enable, and at ss and sf it did
not rise at all. The drivers' PMOS devices have a threshold of 0.9 to 1.1 V, so at that supply they
barely conduct.

At 1.0 V and a 0.5 ns request the wordline rose and fell in time at tt, but ten mismatch samples gave
11 to 136 mV at sense enable across the reads. The wordline's peak and its area above 0.5 V varied by
a factor of two between samples, set by the mismatch of the drivers' own slow devices. A request of
0.115 ns with the drivers at vddc gave a runt pulse of 1.5 to 1.8 V and 24 to 66 mV over ten samples.

The next setting kept the column's drivers: their supply at 1.3 V at tt, ff and fs and at vddc at ss
and sf, with the request width set at each corner for about 50 mV without mismatch. Over 30 samples
the reads gave 26 to 91 mV, and the lesser of the two reads left 30 to 60 mV at one or two samples at
each corner (25.9 mV at ss, 60.2 to 62.7 mV at the others). The spread followed the drivers' mismatch
more than the cell's, since a pulse of 0.12 to 0.21 ns is no longer than the drivers' own edges.

Fix: the two read wordlines come from bench sources through 200 ohm, at the cell supply's level with
50 ps edges, and only their width is set at each corner (benches/column_small), 0.09 to 0.21 ns for
44 to 46 mV without mismatch. The cells sit in copsa_cells, which copsa_column now instantiates
beside its drivers, so the bench uses the column's own cells and wires without its read drivers.
Cells 2 to 15 are written through one kit buffer. With the drivers' mismatch gone, 30 samples at tt
gave 39.4 to 49.0 mV.

The attempts' figures are from `signoff sim signoff/copsa.toml column_small --corner C --samples 10`
or `--samples 30` on the work trees before each setting was committed.
