Offset figure moved with the time step
======================================

At ngspice's default tolerance the offset bench gave 1.78 mV at a 5 ps print step and 2.09 mV at
20 ps, on the same circuit with no mismatch. The bisection resolves 0.03 mV, so the figure was
set by the solver, not the circuit.

Cause: at reltol = 1e-3 the truncation error allowed on the preamplifier outputs during the
ramp is comparable with the signal that the latch resolves.

Fix: reltol = 1e-4 for every simulation, set in the signoff configuration. At that tolerance the
offset at a 20 ps step agrees with the one at a 2 ps step (1.74 mV), and the benches run with
50 ps steps.

The figures of this note are from offset runs at tt with no mismatch made before the first
commit, whose logs were not kept.
