DC sweeps did not keep a latching preamplifier on its branch
============================================================

The hysteresis bench first found the trip points with .dc sweeps up and down. With the planted
fault (cross-coupled pair wider than the diode loads) the sweeps run through signoff reported the
same trip point, 4.96 mV, in both directions, so the fault showed no hysteresis. The same deck run
by hand gave the expected -4.84 mV on the way down, and the refining sweep, which starts with a
fresh operating point inside the hysteresis band, often found no crossing at all.

Cause: on a bistable circuit the branch that each .dc point converges to depends on the solver's
starting guess, which is not a property of the circuit.

Fix: the trip points come from one transient in which the differential ramps slowly up and then
down (40 mV in 2 us each way). The circuit's own state carries the branch, so a latching
preamplifier shows its folds and a sound one shows only the ramp's lag (about 0.03 mV each way).
In the whole run of commit 3827cce the planted fault gave 3.3 to 20.9 mV over the 150 samples and
the sound preamplifier 0.064 to 0.100 mV.

The .dc figures are from hysteresis runs made before commit 7de55e7, which brought the slow
sweep; their logs were not kept.
