Hysteresis windows missed the planted fault's trip points
=========================================================

The hysteresis bench takes its trip points on a slow sweep only near where a fast sweep (0.4 mV/ns)
found them, in a window from 2 mV ahead of each. On the sound preamplifier the trip points agreed
with the whole slow sweep within 0.0001 mV on ten samples at ff and at sf. With the planted fault (the
cross-coupled pair wider than the diode loads) every trip point fell outside its window, and each
sample ran the whole slow sweep after the fast sweep and the windowed one: five samples at ff took
58.7 s of CPU, against 41.2 s for the bench with the whole sweep alone.

Cause: a latching preamplifier trips at a fold, where it leaves its branch slowly, so on the fast
sweep it tripped about 6 mV late (13.2 mV against 7.2 mV on the slow sweep, and -7.6 against -1.5 mV
on the way down).

Fix: a trip point outside its window is looked for again in a window from 10 mV ahead, and only then
on the whole slow sweep. The five fault samples at ff then gave 8.25 to 9.75 mV in 34.6 s, within
0.003 mV of the whole sweep's 8.24 to 9.75 mV, and each was found in the second window.

The runs were `signoff sim signoff/copsa.toml hysteresis --corner ff --samples 5` in copies of the
work tree with tests/faults/cross_pair_wider.patch applied, one with each form of the bench.
