Preamplifier output equaliser nearly off
========================================

The first cut used a low-threshold NMOS (nfet_01v8_lvt, W = 1 um, L = 0.15 um) as the output
equaliser. The gain bench measured 317 kOhm across it at tt, 1.8 V, 27 C.

Cause: the preamplifier outputs sit near 1.2 V at tt and near 1.6 V at ff and fs, 1.98 V. With its
body on vss, the device sees 1.2 V or more of back bias, which lifts its threshold to about the
0.6 V of gate drive that is left.

Fix: a native device (nfet_03v3_nvt, W = 2 um, L = 0.5 um). In the whole run of commit 3827cce
the gain bench read 0.73 to 3.10 kOhm at the first mismatch sample of each of the five corners.
With its gate at 0 V and both terminals above 1 V, the device is still well off during
evaluation.

The 317 kOhm figure is from a gain run at tt made before the first commit, whose log was not
kept.
