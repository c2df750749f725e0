Systematic offset from the SR latch's inputs
============================================

With no mismatch, the offset bench gave +1.74 mV at tt. Making the two NAND gates of the SR latch
equal moved it to +4.15 mV instead of removing it.

Cause: the latch outputs drove the SR latch's cross-coupled gates directly. The capacitance of
such an input depends on the stored state, because it decides whether the device below it in the
stack has a channel to ground. The bench clears q before each read, so one latch output always saw
the larger load and the StrongARM decided late on that side.

Fix: one inverter on each latch output ahead of a NOR SR latch, so both outputs see equal loads
whatever is stored. The offset with no mismatch is now -0.01 mV, within the bisection's
resolution.

The figures of this note are from offset runs at tt with no mismatch made before commit
9407771, whose logs were not kept.
