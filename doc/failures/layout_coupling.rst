Systematic offset from the latch's wiring
=========================================

The 300-sample offset runs of commit 6fe234d gave a mean of -2.34 mV at ff and -2.27 mV at fs, both
at 1.98 V and 125 C. With no mismatch the offset bench gave -2.21 mV at ff and -2.15 mV at fs on the
extracted core, against -0.01 mV on the schematic (`signoff sim signoff/copsa.toml offset --corner
ff --at vdd=1.98 --at temp=125 --at vddc=1.98 --samples 0`, with and without `--schematic`).

Cause: unequal coupling on the latch's outputs. The run deck was repeated with the extracted
capacitors made symmetric (each replaced by the mean of itself and its mirror image, bl with blb,
outp with outn, xp with xn, op_n with on_n). All of them symmetric gave -0.01 mV, those on op_n and
on_n alone -0.04 mV, those on bl and blb alone or on outp and outn alone left the offset as it was.
In the row of the latch's cross-coupled NMOS, each gate bus runs over the other side's fingers to
reach its trunk, and the two buses lie on tracks at different distances from the diffusion: xp
coupled 1.95 fF to op_n against 1.85 fF from xn to on_n. With the order of the two buses swapped
the offset became +2.39 mV. An interleaved latch input pair had also put xp and xn, and outp and
outn, on buses at different distances.

Fix: the latch input pair is drawn mirrored about the axis, and the cross-coupled NMOS in four rows
of one finger a side with the order of the gate buses swapped in the middle two. Two rows left
-0.81 or +0.78 mV, by their order, from their unequal neighbours; four rows give -0.19 mV at ff,
1.98 V, 125 C. The cost is 4.8 fF more wiring on op_n and on_n (14.5 fF), 13 um more height
(1565 um2 in all), a sense delay at ss, -40 C of 1.12 ns against 1.08 ns, and +1.71 mV with no
mismatch at fs, 1.62 V, 125 C, where the slower decision shows. These figures are from the work
tree of commit 9a38005, before it was committed.
