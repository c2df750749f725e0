Unequal output wiring with seven and four load fingers
======================================================

With the revised device list (diodes of seven and cross pair of four fingers of 1.3 um), the loads'
rows hold twelve and ten units, and the extraction gave outn 0.59 fF more wiring than outp (23.93
against 23.34 fF), 0.39 fF of it to vdd (`signoff run signoff/copsa_core.toml --only drc,lvs,pex`
on the work tree, DRC and LVS clean).

Cause: each row is its own mirror image, but the outputs' buses of a row lie on two tracks, and the
middle one also faces the row's vdd bus. The two rows had outn and then outp in the middle, and their
buses are of unequal length, so the two did not cancel.

Fix: three tracks at the bus pitch fit over a 1.3 um finger, so the rows keep their outputs' buses
over the diffusion, and of the four orders tried there the one with outp nearest the upper row's
ungated edge and outn nearest the lower row's gave 23.46 and 23.37 fF (outside the rows, the best
order had given 23.79 and 23.68 fF).
