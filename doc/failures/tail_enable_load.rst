Supply current of the gated tail
================================

Once copsa_release drove tail_en in the macro, the supply current at tt was 159.1 uA against 159.3
uA with the tail on throughout, although the tail was off for about 1.8 ns of every 10 ns. Ammeters
on each block's supply in a copy of the active deck (run once, not kept) gave the core 113.5 uA,
copsa_release 20.7 uA, the sequencer 17.3 uA, the output latch 5.9 uA and the bias 1.7 uA.

Cause: tail_en charged the gate of a 30 um switch and the 4 um by 1 um cancelling device, about
100 fF, once a cycle, which costs about as much as the gating saved. The outputs also float up while
the tail is off, and the tail takes that charge back at turn-on.

Attempts, each on the work tree of the merge that connected copsa_release, with `signoff sim
signoff/copsa.toml active --corner tt --samples 0` and the nbias and wakeup benches at the corners
named:

1. Switch at 8 um with the cancelling device kept: 149.3 uA, nbias within 0.24% and the release
   within 0.49% of their static values at every corner. The switch's larger drop lowers the tail
   current at tt from 75.3 to 69.9 uA (the gain bench's operating point), which accounts for about
   5 uA of the saving, and the gain at t_sae at ff falls from 3.02 without a switch to 2.86 on
   read35's nominal draw.
2. Switch at 8 um, the cancelling device removed and the decap in copsa_bias raised from 0.25 to
   0.62 pF: 144.1 uA, but the wake-up bench at ss gave nbias 1.97% off at ready (1% at most) and a
   wake-up of 104.6 ns, and the supply-current run read one cell wrong, since the larger decap
   settles too slowly after power-down.
3. Switch at 8 um, cancelling device halved to 2 um: 148.0 uA, but the release delay in 100 MHz
   steady state moved 1.46% at ss and 1.31% at sf from its static value.

Fix: the first, a switch of 8 um with the cancelling device at 4 um. The architecture's aim of 145 uA
at tt is not met and stays listed, with these attempts.
