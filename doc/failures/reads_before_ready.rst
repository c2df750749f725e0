Macro benches reading before ready
==================================

With the synthesised sequencer, the delay bench found no q edge at ss (`signoff sim
signoff/copsa.toml delay --corner ss`): its reads of -35, +35 and -35 mV from 55 ns fell before
ready, which now rises about 80 ns after the bench's pd release. The read_pattern bench wrote its
first pattern from 65 ns, while the column's wordline drivers were still held off by ready.

Cause: the sequencer counts four clk falling edges after the synchronised bias_ok before ready, as
the architecture's wake-up budget asks, where the stand-in raised ready two edges after bias_ok.

Fix: the delay bench reads from 95 ns and runs to 126 ns, and the read_pattern stimulus starts at
cycle 10 (105 ns); the wake-up bench runs to 320 ns so that every cell is still read after ready.
The active bench's average already started after ready at tt.
