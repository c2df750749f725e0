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

Fix: the drivers' supply sits at 1.3 V at tt, ff and fs, and at vddc at ss and sf, and the request
width is set at each corner so that the wordline reaches its full level and the cell develops about
50 mV without mismatch (benches/column_small). Over 30 samples the reads then gave 26 to 91 mV, and
the lesser of the two reads left 30 to 60 mV at one or two samples at each corner, so
column_small_signal stays pending. The spread still follows the drivers' mismatch more than the
cell's.

The attempts' figures are from `signoff sim signoff/copsa.toml column_small --corner tt --samples 10`
on the work tree before the bench was committed, with the wordline settings of each attempt, and
the last from the same command with `--samples 30` at each corner.
