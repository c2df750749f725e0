Offset budget
=============

The offset budget estimates the input-referred offset sigma of the sense path from device matching
at each corner, with no mismatch run. The ``budget`` bench (``python3 -m copsa.budget``) reads the
device sizes from the schematic netlists that signoff passes it, takes the matching constants from
the PDK's model files, simulates the operating point, the gain reached by t_sae and the latch's
referral at that corner, and prints every term beside the total. The row ``offset_budget`` holds the
total, ``budget.offset_sigma_mv``, to the specification's 5 mV at tt, ss, ff, sf and fs. Every figure
comes from the schematic blocks.

Preamplifier
------------

The preamplifier's terms follow the statistical offset of a differential pair and its loads in
"CMOS voltage amplifiers", section 3.1.4:

.. math::

   \sigma^2(ED_0) = \sigma^2(\Delta V_{th}) + \sigma^2(\Delta\beta/\beta)\,(V_{EG}/2)^2 + \text{load terms}

VEG/2 is written as id/gm. The two are equal in strong inversion, and id/gm stays right in moderate
inversion, where the input pair sits (id/gm of 59 to 93 mV against a Vdsat of 99 to 164 mV). A load's
mismatch is a current error at the output node, so it is referred to the input by its gm over gm_in
(threshold) and by its id over gm_in (beta). The cross-coupled pair is referred the same way with its
own gm and id, which weights it by K = 0.75 against the diode loads. The tail adds nothing
differential, and the precharge devices and the output equaliser are off while the signal is
amplified.

.. list-table::
   :header-rows: 1

   * - Pair
     - Threshold term
     - Beta term
   * - input (xin1, xin2)
     - sigma(dVth)
     - sigma(dbeta/beta) id_in/gm_in
   * - diode loads (xdn, xdp)
     - sigma(dVth) gm_load/gm_in
     - sigma(dbeta/beta) id_load/gm_in
   * - cross-coupled (xxn, xxp)
     - sigma(dVth) gm_cross/gm_in
     - sigma(dbeta/beta) id_cross/gm_in

For a pair, sigma(dVth) = sqrt(2) Avt / sqrt(W L) and sigma(dbeta/beta) = sqrt(2) Atox / sqrt(W L).
gm and id of each device come from an ngspice ``.op`` of copsa_precharge, copsa_preamp and copsa_latch
on the project's sense fixture with clk held high: precharge and equaliser off, sae_g low, the
bitlines at vdd through 1 kOhm with the 16-cell column, and the bias mirror fed from 10 uA. The two
devices of a pair must agree within 2%, or the bench fails.

Matching constants
------------------

The threshold constants come from the continuous models that every bench simulates
(``libs.tech/combined/continuous``). The bench evaluates the device's ``delvto`` expression in
``models_fet.spice`` at its W and L, with the constant ``sw_mm_vth0_<device>`` of
``models_global.spice``, and takes the change per unit draw. This includes the size factor that
nfet_01v8 applies to its draw (1.175, 0.987 and 1.013 at W = 11.2 um, L = 0.35 um).

The continuous models vary toxe only in a commented-out ``deltox`` line, so the mismatch samples of
the benches carry no beta mismatch. The budget takes beta mismatch from the per-bin models in
``libs.ref/sky130_fd_pr/spice``, where the bin that W and L select in
``sky130_fd_pr__<device>__<corner>.pm3.spice`` writes toxe = toxe0 (1 + slope / sqrt(l w mult) N(0,1)),
with the slope in ``sky130_fd_pr__<device>__mismatch.corner.spice``. Beta goes as 1/toxe, so one
device's sigma(dbeta/beta) is slope / sqrt(W L). The beta terms are printed apart from the threshold
terms, and they are margin against the mismatch runs. The bins and constants are the same at all
five corners.

.. list-table::
   :header-rows: 1

   * - Device
     - W x L (um)
     - Avt (mV um)
     - Pair sigma(dVth) (mV)
     - toxe slope (parameter, bin)
     - Pair sigma(dbeta/beta) (%)
   * - preamplifier input, nfet_g5v0d10v5
     - 40 x 1
     - 8.20
     - 1.83
     - 8.0e-3 (toxe_slope, model.4)
     - 0.18
   * - diode load, pfet_01v8_lvt
     - 11.2 x 0.7
     - 10.89
     - 5.50
     - 16.89e-3 (toxe_slope2, model.6)
     - 0.85
   * - cross-coupled load, pfet_01v8_lvt
     - 8.4 x 0.7
     - 10.89
     - 6.35
     - 16.89e-3 (toxe_slope2, model.6)
     - 0.99
   * - latch input, nfet_01v8_lvt
     - 14 x 0.35
     - 5.456
     - 3.49
     - 3.443e-3 (toxe_slope, model.5)
     - 0.22
   * - latch NMOS regeneration, nfet_01v8
     - 11.2 x 0.35
     - 3.943 (3.356 times the size factor)
     - 2.82
     - 3.443e-3 (toxe_slope, model.6)
     - 0.25
   * - latch PMOS regeneration, pfet_01v8
     - 5.6 x 0.35
     - 5.856
     - 5.92
     - 6.443e-3 (toxe_slope1, model.15)
     - 0.65

The per-bin models give other threshold slopes for the same bins, and the budget does not use them
because no bench simulates them. nfet_g5v0d10v5 has vth0_slope = 0 there and puts its mismatch in voff
and nfactor, the pfet_01v8_lvt bin uses vth0_slope = 13.89e-3, and the pfet_01v8 bin uses
vth0_slope1 = 7.356e-3.

Latch
-----

The StrongARM's input pair refers to its input directly. Its regeneration pairs carry no current
until the inner nodes discharge, so no operating point refers them, and their referral k is
measured at each corner by transients of the latch alone. The script writes a copy of copsa_latch
into the run folder with a DC source in series with the gate of xinp, xnp and xpp. The fixture
(``benches/budget/latch_alone.spice``) holds both inputs at the preamplifier's output common mode,
which a copsa_preamp of its own sets in the evaluation phase, and steps them to vcm +- vd/2 through
1 kOhm at 0.5 ns. sae_g rises at 1 ns through the kit's buf_4 from a 100 ps edge, and the output
latch and the core's extracted wire loads load op_n and on_n. The decision is the sign of
on_n - op_n 1.2 ns after sense enable, and 15 bisection steps over +-40 mV find the offset to 2.4 uV.

k_vth is the shift of that offset with the gate source at +10 mV, over 10 mV. For beta, the same
device's mobility multiplier (BSIM4 ``mulu0``) is set to 1.02 and k_beta is the shift over 0.02,
which leaves the device's capacitances as they are. A 2% wider device was tried first and read
k_beta = -22 mV for the input pair at tt against -166 mV, because its overlap capacitance grew with
it. The latch sigma at its own input is then

.. math::

   \sigma^2_{latch} = \sum_{pairs} k_{vth}^2\,\sigma^2(\Delta V_{th}) + k_{\beta}^2\,\sigma^2(\Delta\beta/\beta)

with k_vth = 1 for the input pair. A gate source on xinp is an input step, so its measured k_vth must
read -1, and the bench fails beyond 2%. A gate raised or a mobility raised on the op_n side reads as
inp higher, so the offset falls and every k is negative. The latch's share of the total is
sigma_latch over the gain at t_sae.

The gain at t_sae is simulated as ``benches/core.sp`` does it on the extracted core, on the schematic
blocks with the sense fixture's kit gates and copsa_release: bitline differentials of plus and minus
10 mV ramped until 0.2 ns before sae's earliest edge, and the output difference at that edge, 4.45 ns
into the run, so that an output offset cancels. The extracted core reaches about 10% less (its row
``core_gain_tsae`` gave 2.92 at ff against 3.23 here in the run of the margin revision), so the
latch's share on the drawn core is about 10% larger than printed.

Results
-------

``make clocked`` runs this bench inside the clocked one at each corner, one run each, on the work tree
of commit 3a2b713, whose cells and budget code are those of the release. Figures in mV are referred
to the bitlines, except the latch terms marked as at the latch's own input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - input_vth_mv
     - 1.83
     - 1.83
     - 1.83
     - 1.83
     - 1.83
   * - input_beta_mv
     - 0.12
     - 0.10
     - 0.16
     - 0.10
     - 0.16
   * - load_vth_mv
     - 1.89
     - 1.91
     - 1.91
     - 1.99
     - 1.83
   * - load_beta_mv
     - 0.34
     - 0.28
     - 0.43
     - 0.28
     - 0.44
   * - cross_vth_mv
     - 1.64
     - 1.65
     - 1.66
     - 1.72
     - 1.59
   * - cross_beta_mv
     - 0.29
     - 0.24
     - 0.37
     - 0.24
     - 0.38
   * - preamp_mv
     - 3.13
     - 3.14
     - 3.18
     - 3.23
     - 3.10
   * - latch_in_mv (latch input)
     - 3.51
     - 3.49
     - 3.56
     - 3.49
     - 3.55
   * - latch_regen_n_mv (latch input)
     - 1.11
     - 0.28
     - 2.58
     - 0.33
     - 2.50
   * - latch_regen_p_mv (latch input)
     - 0.04
     - 0.02
     - 0.16
     - 0.03
     - 0.12
   * - latch_mv (latch input)
     - 3.68
     - 3.50
     - 4.39
     - 3.51
     - 4.35
   * - k_regen_n
     - -0.39
     - -0.10
     - -0.90
     - -0.12
     - -0.87
   * - k_regen_p
     - -0.01
     - -0.00
     - -0.02
     - -0.00
     - -0.02
   * - gain_tsae_vv
     - 4.01
     - 4.26
     - 3.23
     - 3.42
     - 3.20
   * - latch_referred_mv
     - 0.92
     - 0.82
     - 1.36
     - 1.03
     - 1.36
   * - offset_sigma_mv
     - 3.26
     - 3.24
     - 3.46
     - 3.38
     - 3.38
   * - gm_in_us
     - 510
     - 631
     - 398
     - 600
     - 406
   * - gm_load_us
     - 175
     - 219
     - 138
     - 217
     - 135
   * - gm_cross_us
     - 131
     - 164
     - 104
     - 162
     - 101

The NMOS regeneration pair counts at ff and fs, where the inputs sit at 1.53 to 1.58 V, and hardly at
ss and sf, where they sit at 0.73 to 0.78 V and the input pair sets the decision. The PMOS pair
counts at no corner. A run takes 23 to 25 s at each corner.

Check against the latch alone
-----------------------------

``benches/latch_offset.sp`` bisects the offset of the same latch-alone fixture with the kit's
mismatch on (``make latch300``: 300 samples at ff, the corner of the largest simulated offset, seeds
1 to 300). It ran in 634 s on one core.

.. list-table::
   :header-rows: 1

   * - Figure at ff
     - mV
   * - sigma of 300 samples
     - 4.39 (about 4.04 to 4.74 at 95% confidence)
   * - mean
     - +0.35
   * - sigma of the ten groups of 30
     - 3.64 to 5.13
   * - budget's latch term, threshold only (latch_vth_mv)
     - 4.28
   * - budget's latch term with beta (latch_mv)
     - 4.36

The samples vary threshold only, and the budget's threshold term lies 2.5% under their sigma, well
inside its confidence interval. The mean is within 1.4 standard errors of zero.

Clocked sensitivities
---------------------

The expression refers each pair by its DC operating point. The clocked bench (``copsa/clocked.py``,
``make clocked``, outside CI) measures instead how far one pair's threshold mismatch moves the
offset of clocked reads: at the corner's nominal draw it bisects the offset on the schematic sense
path as the offset bench does, with q read 1.5 ns after clk falls, once as it is and once with the
threshold of every finger of one device of the pair raised by 10 mV (``alter`` of delvto). The shift
over 10 mV is that pair's clocked sensitivity k, and k times the pair's sigma(dVth) is its term,
summed in quadrature. It prints beside the expression, which stays the row ``offset_budget``. A
corner takes about 110 s of CPU, 8 bisections of 12 or 11 clocked reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - k, input pair (xin1)
     - 1.42
     - 1.25
     - 1.53
     - 1.28
     - 1.53
   * - k, diode load (xdn)
     - 0.43
     - 0.40
     - 0.45
     - 0.45
     - 0.42
   * - k, cross-coupled (xxn)
     - 0.31
     - 0.30
     - 0.32
     - 0.33
     - 0.30
   * - k, latch input (xinp)
     - 0.26
     - 0.22
     - 0.33
     - 0.28
     - 0.33
   * - k, latch NMOS (xnp)
     - 0.09
     - 0.02
     - 0.27
     - 0.03
     - 0.26
   * - k, latch PMOS (xpp)
     - 0.00
     - 0.00
     - 0.01
     - 0.00
     - 0.01
   * - input pair (mV)
     - 2.60
     - 2.29
     - 2.80
     - 2.35
     - 2.81
   * - diode loads (mV)
     - 2.34
     - 2.22
     - 2.45
     - 2.48
     - 2.30
   * - cross-coupled pair (mV)
     - 1.95
     - 1.90
     - 2.02
     - 2.10
     - 1.91
   * - latch input pair (mV)
     - 0.91
     - 0.75
     - 1.14
     - 0.99
     - 1.14
   * - latch NMOS pair (mV)
     - 0.26
     - 0.07
     - 0.77
     - 0.09
     - 0.72
   * - latch PMOS pair (mV)
     - 0.01
     - 0.01
     - 0.04
     - 0.01
     - 0.04
   * - clocked total (mV)
     - 4.11
     - 3.79
     - 4.45
     - 4.13
     - 4.33
   * - matched-pair expression (mV)
     - 3.26
     - 3.24
     - 3.46
     - 3.38
     - 3.38
   * - offset bench, 30 samples (mV)
     - 4.22
     - 3.85
     - 4.63
     - 4.19
     - 4.47

The last row is the offset bench's sigma on the extracted core over the 30 samples of CI (the whole run
of commit dd768b1, whose figures equal those of 3a2b713). The clocked total lies within 0.2 mV of it at every corner, where
the expression lies 0.6 to 1.2 mV under it. The difference is in the preamplifier, not the latch:
the input pair refers with k = 1.25 to 1.53 instead of 1, and the loads with 1.2 to 1.3 times
gm/gm_in, because their mismatch acts as a step from the equaliser's release while the bitline
signal only ramps in. The latch's clocked terms (0.75 to 1.4 mV together) agree with its share in the
expression (latch_referred_mv).

Against the simulated offset
----------------------------

The offset row simulates clocked reads of the extracted core. Its sigma exceeds the budget at every
corner, by 5 to 21% in the 300-sample figures (commit 9a38005) and by 9 to 25% in the 30-sample ones
of the whole run of commit 4373174. In the whole run of the margin revision (README) the 30-sample
sigma exceeds it by 19 to 34% of the budget, 16 to 25% of the sigma, with the static-over-ramped gain
ratio at 1.38 to 1.59, since copsa_release releases the equaliser earlier than the kit chain did. The
table below is from the earlier runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Budget (mV)
     - Offset sigma, 30 samples (mV)
     - Offset sigma, 300 samples (mV)
     - Static over ramped gain at t_sae
   * - tt
     - 3.26
     - 3.94
     - 3.76
     - 1.39
   * - ss
     - 3.24
     - 3.81
     - 3.44
     - 1.35
   * - ff
     - 3.42
     - 4.26
     - 4.15
     - 1.53
   * - sf
     - 3.47
     - 3.78
     - 3.64
     - 1.19
   * - fs
     - 3.35
     - 4.01
     - 3.90
     - 1.49

The expression refers the preamplifier's mismatch by its DC gain, while a read is decided on a
transient. The bitline signal ramps over the wordline window and has only partly reached the outputs
by t_sae, but a mismatch is present from the equaliser's release on, so the outputs amplify it more
than the signal. The bench measures this too: a static threshold step of 10 mV on xin1 gives
``static_gain_tsae_vv`` at t_sae, and the ratio to the ramped gain is in the last column. The gap
against the 300-sample figures falls in the same order as that ratio, from ff and fs down to sf. Scaling the preamplifier
terms by the whole ratio (``offset_sigma_tsae_mv``, 4.06 to 5.01 mV, not gated) overshoots the
simulated sigma, because the latch keeps integrating its inputs after t_sae, when the ramp has
ended. The simulated sigma lies between the two.

Smaller parts that the expression leaves out, or holds differently from the samples: the lower gain
at t_sae of the extracted core, which raises the latch share by about 10%; the 300-sample figures,
which are from commit 9a38005 with an equaliser release 0.2 to 0.8 ns later at ss, ff and fs; and the
beta terms, which the continuous models never vary, and which add 0.1 to 0.2 mV to the total. The
precharge devices and the equaliser are not in the expression, and neither is a threshold shift of
toxe's own.

Model interface
---------------

The model bench calls ``copsa.budget.evaluate(env=None, workdir=None)``. It reads the same SIGNOFF_*
variables as the command (os.environ by default), writes its decks to workdir (SIGNOFF_DIR by
default), and returns the printed figures as a dict of floats. It raises ``copsa.budget.BudgetError``
when a simulation fails or a figure can't be read.
