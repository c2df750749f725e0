Offset sigma over 5 mV once the mismatch draws changed
======================================================

The whole run of commit 9407771 gave an offset sigma of 4.13 to 4.65 mV over the five corners.
Moving the bench supplies and the q load into a shared fixture changed nothing in the circuit, but
the next whole run (CI on a clean clone of commit d0a1e8b) gave 4.47 to 5.05 mV, and 5.05 mV at sf
failed offset_sigma.

Cause: the kit's mismatch is drawn instance by instance in netlist order, so reordering the bench
gave every device a new draw. A sigma from 30 samples scatters by about 13%, and the design sat so
close to 5 mV that the draw decided the row. Against the preamplifier's own trip point, the clocked
offset was 1.3 to 1.4 times the preamplifier's DC offset (2.7 to 3.2 mV), plus 1.0 to 1.8 mV from
the latch, the larger figure at ff and fs where the gain reached by t_sae is lowest.

Attempts, each an offset run of 30 samples at the corners named, made before commit 06a204b (their
logs were not kept):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - diode and cross-coupled loads at twice the area (W = 11.2 and 8.4 um, L = 0.7 um)
     - sf 5.05 to 4.19 mV
     - yes
   * - the same with the tail at 90 uA
     - sf 4.06 mV, input pair margin down to 0.079 V
     - no
   * - the same with the input pair at twice the area (W = 56 um, L = 1.43 um)
     - sf 4.95 mV, time constant 1.8 ns
     - no
   * - loads at three times the area
     - 3.52 to 4.83 mV, ff worst
     - no
   * - latch input pair W = 6 um and regeneration W = 4 um, L = 0.5 um, with the loads at three times
     - ff 4.83 to 4.48 mV
     - no
   * - the same latch with the loads at twice the area
     - 3.78 to 4.43 mV, ff worst
     - yes
   * - K = 0.7 with the loads at twice the area
     - ff 4.34 mV, but sf gain 5.9 V/V against a floor of 5
     - no

Fix: loads at twice the area and the larger latch (commit 06a204b). In the whole run of commit
3827cce the offset sigma was 3.78 to 4.43 mV, worst at ff, the output time constant at ff and fs
about 2.0 ns (budget 2.5 ns) and the sense delay at ss, -40 C 0.99 ns. A sigma near 4.4 mV at the
hot corners leaves little room for extraction, which the drawn core must be judged on.

Offset sigma on the limit at 300 samples
----------------------------------------

An offset run of 300 samples at ff of commit 761d3ec gave 4.97 mV, and its ten groups of 30 ranged
from 3.78 to 6.00 mV: the row passed on its draw, and the drawn core, whose devices are drawn anew,
would have failed it about half the time. The aim was 4.0 mV or less at 300 samples at every
corner.

Cause: against the preamplifier's DC trip point the clocked offset was 1.3 to 1.4 times the
preamplifier's own, since the loads' mismatch acts from the equaliser's release while the signal
only ramps, and the latch added 1.0 to 1.8 mV where the gain reached by t_sae is lowest. At ff, with
the first attempt below, the preamplifier's DC offset sigma was 2.55 mV, the clocked offset 1.35
times that, and the latch's share 1.88 mV (the run repeated with the latch's mismatch removed gave
3.60 mV against 4.06 mV); of that share the input pair carried 1.37 mV, the PMOS pair 0.27 mV and
the rest about 1.26 mV.

Attempts, offset runs of 60 samples on one set of draws (`signoff sim signoff/copsa.toml offset
--corner C --samples 60`), on the schematic with the kit cells' schematics, from commit 761d3ec
(tt 4.08, ss 3.81, ff 4.54, sf 4.17, fs 4.34 mV):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Kept
   * - equaliser released by an inverter, four dlygate4sd3 and a nand2 (1.26 to 2.64 ns after clk
       rise on the kit cells' schematics)
     - tt 3.51, ss 3.49, ff 4.06, sf 3.52, fs 3.88 mV
     - yes
   * - latch input pair W = 10 um and NMOS regeneration pair W = 8 um, L = 0.5 um
     - ff 4.06 to 3.82 mV
     - yes
   * - release chain of two dlygate4sd3 and eight dlymetal6s6s (1.65 to 2.94 ns)
     - ff 4.06 to 3.95 mV
     - replaced, see below
   * - both of the last two
     - ff 3.67, fs 3.45 mV
     - yes

The kit cells' schematics carry no junction or wiring capacitance, and on their extraction the
longer chain released after sae at ss (note on the equaliser release). With every kit cell
simulated extracted, the chain became one dlygate4sd3 and four dlymetal6s6s (1.33 ns at ff to 2.53
ns at sf), and the extraction reordered the netlist, which drew every device anew: the offsets of
the same samples before and after correlate at 0.02. On the new draws at ff, on the schematic,
the latch's pairs at L = 0.35 um gave 4.89 mV and at L = 0.5 um 4.97 mV (the pairs were shortened
for the decision time at fs, 1.62 V, 125 C, note on q driven high by a slow decision). The extracted
core gave 4.58 mV on these draws (`signoff sim signoff/copsa.toml offset --corner ff --samples 60`,
on the work tree of commit 6fe234d). A latch input pair of nfet_01v8, which matches 1.6 times better
than nfet_01v8_lvt, was tried on the extracted core: the sense delay at ss, -40 C rose to 1.38 ns
and a 35 mV read at sf was wrong in some of the 30 samples, since the preamplifier's outputs, the
latch's inputs, sit lowest at the cold, low-supply corners. It was not kept.

Result, 300 samples at every corner on the extracted core (`make offset300` on commit 6fe234d):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, 300 samples (mV)
     - Mean (mV)
     - Sigma of the ten groups of 30 (mV)
   * - tt
     - 3.95
     - -0.59
     - 3.14 to 4.58
   * - ss
     - 3.58
     - +2.77
     - 2.74 to 4.22
   * - ff
     - 4.38
     - -2.34
     - 3.66 to 4.99
   * - sf
     - 3.86
     - +0.96
     - 3.00 to 4.46
   * - fs
     - 4.13
     - -2.27
     - 3.41 to 4.73

At ff and fs the mean was -2.3 mV, which was the latch's wiring (note on the systematic offset
from the latch's wiring). With that mended, 300 samples at every corner on the extracted core
(`make offset300` on commit 9a38005):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, 300 samples (mV)
     - Mean (mV)
     - Sigma of the ten groups of 30 (mV)
   * - tt
     - 3.76
     - +0.11
     - 2.85 to 4.42
   * - ss
     - 3.44
     - +4.79
     - 2.63 to 4.19
   * - ff
     - 4.15
     - -0.27
     - 3.04 to 4.83
   * - sf
     - 3.64
     - +1.63
     - 2.92 to 4.34
   * - fs
     - 3.90
     - -0.23
     - 2.83 to 4.51

The 4.0 mV aim is met at every corner but ff, where the gain reached by t_sae is lowest. After the
attempts above it stays unmet, listed in ``signoff/pending`` with this figure. The specification's
5 mV row is met on every 30-sample group, the worst at ff with 4.83 mV, so the margin that the aim
was meant to give is not all there at ff. The mean at ss is the decision time of a read of a few
millivolts against the 1.2 ns from sae to the bench's reading of q.

The release chain was then shortened to two dlygate4sd3 and one dlymetal6s6s for the active current
(note on the active current), which releases 0.2 to 0.8 ns earlier at ss, ff and fs. 300 samples at
ff on that chain (`signoff sim signoff/copsa.toml offset --corner ff --samples 300`, on the work tree
that became commit 938794a, whose sequencer changes do not reach the offset bench) gave a sigma of 4.52 mV
with a mean of -0.26 mV; the ten groups of 30 ranged from 3.78 to 5.13 mV, and the first 30, as CI
draws them, gave 4.26 mV. The earlier release costs 0.37 mV at ff, and one group of 30 in ten now
misses the specification's 5 mV. The other corners were not run again. A later release at ff alone
is out of reach with kit delay cells, since they are slowest at sf, where the chain already releases
1.2 ns before sae, and a longer chain puts the supply current over its limit (159.4 uA against 160
uA on the extracted sequencer).

The margin revision moved sae to the earliest edge of its window, 3.4 ns after clk, released the
equaliser by copsa_release (0.94 to 1.47 ns after clk) and gated the tail with a switch that costs 7%
of its current at tt. On the 30 samples that CI draws the sigma rose to 4.22 mV at tt, 3.85 mV at ss,
4.63 mV at ff, 4.19 mV at sf and 4.47 mV at fs (the whole run of the margin revision, named in the
README). Every device added changes the draw of every other, so those figures compare two draws.
Decks that hold both the kit chain and copsa_release, one driving eq and the other a spare net, keep
one draw: on them copsa_release raised the sigma from 3.65 to 3.81 mV at ff and from 3.04 to 3.46 mV
at sf, because the loads' mismatch is amplified for longer from an earlier release, and the same
decks with the release 0.4 ns later at sf gave 3.36 mV against 3.52 mV on their 29 common samples
(decks built from the sample decks of `signoff sim signoff/copsa.toml offset --corner C --samples 30`
at ff and sf, not kept). The earlier release buys the gain at t_sae that the latch's share needs at
sf (3.28 against 2.34 with the kit chain at the earliest sae), so the offset's margin has to come
from the loads: their current sources and the kick's cancellation are the next attempts.
300 samples at ff on the work tree of commit b3794a9 (`signoff sim signoff/copsa.toml offset --corner
ff --samples 300 -j 8`) gave 4.36 mV with a mean of -0.01 mV, against 4.52 mV on the shortened kit
chain: the ten groups of 30 ranged from 3.18 to 5.45 mV, two of them over 5 mV, so the aim of 4.0 mV
stays unmet at ff. On the work tree of commit 5bd268f, the same design with the benches' CPU cut, 300
samples gave 3.95 mV at tt, 3.57 mV at ss, 3.88 mV at sf and 4.22 mV at fs, two groups of 30 over 5 mV
at fs, so the aim is met at tt, ss and sf and missed at ff and fs.
