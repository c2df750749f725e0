bias_ok never rose at fs, 1.98 V, -40 C
=======================================

With the current detector's PMOS load sized to source 2.5 uA at tt, the diode had to carry
10.4 uA at fs, 1.98 V, -40 C before bias_ok rose, so with iref at its nominal 10 uA the macro
would never become ready. In the same first cut, the series pass device between iref and nbias
(regular-threshold, W = 1 um) reached about 900 kOhm at ss, 1.62 V, -40 C, and nbias took 193 ns
to settle.

Cause: the load is a long PMOS with its gate on vss, so its current follows vdd and the PMOS
corner by more than three to one. The pass device's gate drive at nbias near 0.85 V is close to
its threshold when cold.

Fix: a longer load (W = 0.42 um, L = 6.5 um), which trips at 3.7 uA at tt and between 1.8 and
7.2 uA over the fourteen supply, temperature and process combinations that were run, and a
low-threshold transmission pair as the pass device (about 6 kOhm at ss, nbias within 1% in 22
to 29 ns). The spread of the trip point remains, and only an on-chip reference independent of
vdd would remove it.

The figures of this note are from runs of the bias block made before the first commit, whose
logs were not kept.
