Core row without the macro configuration's settings
===================================================

The first runs of the core's row in signoff/copsa_core.toml failed. With no vddc parameter on its
corners, ngspice stopped on the test column's cell supply. With the parameter added, the gain reached by
t_sae read 2.01 at tt, against 3.4 from read35 in signoff/copsa.toml. The macro configuration's
reltol = 1e-4 moved it to 2.26, and the rest of the gap was the equaliser's release on the extracted
kit cells (note on the equaliser release).

Cause: copsa_core.toml started as a configuration of its own and did not carry the macro
configuration's corner parameters and simulator options.

Fix: its three corners carry vddc as the lock sets it, and it uses the same [spice] options as
signoff/copsa.toml. The deck reads plus and minus 10 mV, as read35 does, so a systematic output
offset cancels.
