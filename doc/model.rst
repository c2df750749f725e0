Sense-path model
================

``model/copsa_sense_model.sv`` is a real-number SystemVerilog model of the sense path: copsa_core
with its bias mirror and output latch, from the bitline voltages to q. It stands in for the
transistors in the sequencer's testbench, and it gives the read-error probability against the
bitline differential. Its parameters come from simulations of the extracted core at each corner,
made by the ``model`` bench in the same run that checks the model's sense delay against the
transistors (row ``model_delay_agreement``, 15%).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - bl, blb
     - input real
     - bitline voltages in volts; vd = bl - blb, and vd > 0 reads as q = 1
   * - eq
     - input logic
     - preamplifier outputs held together while high
   * - sae_g
     - input logic
     - sense enable as the latch sees it; the rising edge starts a decision, low resets the latch
   * - force
     - input logic
     - holds q low while high (an escaped identifier, ``\force``, since force is a keyword)
   * - pd_bias
     - input logic
     - bias off while high: the preamplifier has no gain
   * - q
     - output logic
     - read data, held from one decision to the next

Timescale is 1 ns / 1 ps. The parameters are variables with typical-corner defaults, and each is set
by a plusarg of its own name (``+gain=9.98``).

Equations
---------

**Offset.** The input-referred offset is a static voltage at the preamplifier input,

.. math::

   V_{os} = \mathrm{offset\_mean} + \mathrm{offset\_sigma}\; n

where n is 0 unless ``+offset_seed=N`` asks for a standard normal draw (Box-Muller on ``$random``
seeded with N + 7919 INSTANCE, so each instance has its own fixed draw).

**Preamplifier.** While eq is high the state u is held at 0. After eq falls,

.. math::

   \tau \frac{du}{dt} = g\,(v_d - V_{os}) - u, \qquad v = v_{sat} \tanh(u / v_{sat})

with g = 0 while pd_bias is high. The model solves this exactly between input events: every change
of bl, blb, eq or pd_bias advances u over the interval just ended with the inputs of that interval,
so the model has no time step.

**Latch and output latch.** On the rising edge of sae_g the latch takes v(t_sae) and q takes the
sign of v after

.. math::

   t_q = t_{out} + t_0 + \tau_l \ln\frac{V_1}{|v|} \quad (|v| < V_1), \qquad
   t_q = t_{out} + t_0 \quad (|v| \ge V_1)

where t_out is t_set when q rises and t_reset when it falls. Below v_miss, with set and reset each
having their own parameters, q waits longer by

.. math::

   t_{miss} + \tau_{miss} \ln\frac{v_{slow}}{|v|} \quad (|v| \le v_{slow}), \qquad
   t_{miss} \frac{\ln(v_{miss}/|v|)}{\ln(v_{miss}/v_{slow})} \quad (v_{slow} < |v| < v_{miss})

This term is the output latch's missed first try. For a small input both latch outputs fall
together before they part, and once the losing output dips through the threshold of the output
latch's input inverter, the first set or reset pulse falls short (q moves by about 0.3 V and back)
and q waits until the losing output recovers. The step is 0.1 to 0.3 ns at tt, ff and fs, where
v_miss is 4 to 12 mV at the latch input. The fit reads on either side of the step give v_slow and
v_miss. Between them the first try partly succeeds and the transistors give an intermediate delay, so
the model interpolates linearly in ln|v|. A read still undecided when sae_g falls is dropped, and q
keeps its data.

**Read-error probability.** A static offset is amplified from the release, while the bitline
differential ramps over the wordline window, so by t_sae an offset has more gain than the signal:

.. math::

   g_r = v(t_{sae}) \text{ per mV of ramped } v_d, \qquad
   g_s = g \left(1 - e^{-(t_{sae} - t_{eq})/\tau}\right)

A read's threshold on the ramped differential is therefore T = Vos g_s / g_r, with mean
T_mean = offset_mean g_s / g_r and sigma T_sigma = offset_sigma g_s / g_r. A read that must move q
has to decide before sae_g falls with clk and then set the output latch, t_q(v) <= read_ns, which takes a latch input of at least v_least
(found by bisection on ln|v|), a margin m = v_least / g_r on the bitlines. With q holding the other
value, the probability that a read of +dv or -dv is wrong is

.. math::

   P_{+} = \tfrac12 \operatorname{erfc}\frac{dv - T_{mean} - m_{+}}{\sqrt2\, T_{sigma}}, \qquad
   P_{-} = \tfrac12 \operatorname{erfc}\frac{dv + T_{mean} - m_{-}}{\sqrt2\, T_{sigma}}

The erfc function is the Chebyshev fit of "Numerical Recipes in C", section 6.2, with a relative error below
1.2e-7, written out because Icarus has none. The functions ``error_probability(dv_mv, polarity)``,
``sense_delay_ns(dv_mv)``, ``gain_at_sae()`` and ``step_gain_at_sae()`` and the task
``report_error_probability(dv_mv)`` can be called from a testbench. The timing they assume is the
sense fixture's: the ramp from ramp_start_ns to ramp_end_ns after clk rises (0.2 and 3.2 ns, the
latter 0.2 ns before sae's earliest edge), eq_release_ns and sae_ns after it, and the read's deadline
read_ns after sae_g.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Unit
     - Source in the model bench
     - tt
   * - offset_mean_mv
     - mV
     - read threshold of the nominal bisection, times g_r / g_s
     - -0.059
   * - offset_sigma_mv
     - mV
     - ``copsa.budget.evaluate`` at the corner (matched-pair expression)
     - 3.26
   * - gain, tau_ns
     - V/V, ns
     - fit to the preamplifier's odd output for plus and minus 15 mV, sense enable low
     - 9.98, 2.97
   * - vsat_mv
     - mV
     - fit to the same for plus and minus 150 mV
     - 1261
   * - t0_ns, tau_l_ns, v1_mv
     - ns, ns, mV
     - fit to sae_g-to-q delays at 28 reads around the threshold
     - 0.137, 0.0438, 624
   * - t_set_ns, t_reset_ns
     - ns
     - q's edge after the winning latch output's edge, at threshold plus and minus 300 mV
     - 0.190, 0.297
   * - v_miss_set_mv, v_slow_set_mv, t_miss_set_ns, tau_miss_set_ns (and reset)
     - mV, mV, ns, ns
     - the same fit; 0 where the fit finds no step
     - 4.76, 3.75, 0.307, 0.193 (5.36, 4.35, 0.305, 0.252)
   * - eq_release_ns, sae_ns
     - ns
     - eq falling and sae_g rising through vdd/2, after clk rises
     - 1.68, 3.815
   * - read_ns
     - ns
     - the time from sae's earliest edge to clk's fall (1.6 ns) plus the shorter of the output
       latch's set and reset delays
     - 1.135

The model bench
---------------

The bench is ``python3 -m copsa.model``. It runs once per corner with no mismatch, on copsa_core as
its Magic extraction (capacitance only), the kit's standard cells of the sense fixture as their
extracted layouts, and copsa_bias, copsa_srlatch and the bitcell as schematics. copsa_precharge,
copsa_preamp and copsa_latch are listed for the budget, which reads their schematics. Its decks are
written into the run folder from the templates in ``benches/model`` around the sense fixture, with
the signoff header and netlist included. At each corner it:

1. bisects clocked reads from plus and minus 30 mV in 11 steps (0.03 mV), reading q 2.4 ns after
   sae_g so that a slow decision near the threshold does not move it;
2. takes the offset sigma from the budget;
3. runs plus and minus 15 and 150 mV with sense enable held low, and fits gain and tau on the odd
   part of the smaller pair and vsat on the larger, from eq's fall through vdd/2 to 6 ns;
4. runs 28 reads at the threshold plus and minus 0.8 to 300 mV, records v at sae_g's edge and the
   sae_g-to-q delay, takes t_set and t_reset from the two largest, and fits the latch. Every split
   of each polarity's reads into slow ones (at most 50 mV) and normal ones is tried, and the split
   with the least relative squares wins, provided a slow branch adds at least 30 ps;
5. runs plus and minus 2, 5, 10, 20, 35, 70 and 200 mV, none of them a fit point, with q preset to
   the other value (a read of 0 holds force low and starts the output latch at 1), observed for
   5.1 ns after sae_g;
6. simulates the model in Icarus at the same points, with eq and sae_g at the transistors' edges,
   and prints the largest relative gap of the sense delay as ``delay_error_pct``.

A failed simulation, a read that does not land, a fit that does not converge or a model log line it
cannot read ends the bench with a non-zero exit. Besides the parameters it prints
``sense_delay_35mv_ns`` (the model's sae_g-to-q delay at 35 mV, slower polarity),
``error_prob_2mv`` to ``error_prob_35mv`` (the worse polarity), ``threshold_mean_mv``,
``threshold_sigma_mv``, the fit residuals and each point's delay from both sides. A corner takes
about 2 minutes of CPU on one core, of which the budget takes 20 s.

Agreement
---------

One run of the bench at each corner, with no mismatch, in the whole run of commit 938794a, gave the
figures below, with sae 3.7 ns after clk, the kit delay chain releasing eq and q read with clk held
high. Delays are from sae_g, and the worst point is the comparison differential with the largest gap.
The README gives the same figures from the run of the margin revision, with sae at the earliest edge
of its window, copsa_release and q read where it is valid.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_error_pct
     - Worst point (mV)
     - Transistors there (ns)
     - Model there (ns)
     - sense_delay_35mv_ns
     - CPU (s)
   * - tt
     - 2.33
     - +20
     - 0.405
     - 0.415
     - 0.498
     - 120
   * - ss
     - 5.88
     - +20
     - 0.885
     - 0.833
     - 0.894
     - 106
   * - ff
     - 3.70
     - +2
     - 0.569
     - 0.548
     - 0.393
     - 111
   * - sf
     - 4.33
     - +35
     - 0.699
     - 0.669
     - 0.805
     - 118
   * - fs
     - 4.01
     - +2
     - 0.638
     - 0.613
     - 0.467
     - 113

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Corner
     - Threshold (mV)
     - offset_sigma / threshold sigma (mV)
     - gain (V/V), tau (ns)
     - g_r, g_s (V/V)
     - t0 (ns), tau_l (ns), V1 (mV)
     - t_set, t_reset (ns)
     - v_miss set, reset (mV)
   * - tt
     - -0.07
     - 3.26 / 4.07
     - 9.98, 2.97
     - 4.10, 5.12
     - 0.137, 0.044, 624
     - 0.190, 0.297
     - 4.8, 5.4
   * - ss
     - +0.07
     - 3.24 / 3.97
     - 10.25, 2.63
     - 4.66, 5.71
     - 0.169, 0.176, 705
     - 0.307, 0.468
     - none, 5.5
   * - ff
     - -0.19
     - 3.42 / 4.58
     - 8.37, 3.40
     - 3.28, 4.40
     - 0.138, 0.033, 274
     - 0.140, 0.225
     - 10.4, 11.6
   * - sf
     - +0.16
     - 3.47 / 3.79
     - 7.62, 2.17
     - 3.05, 3.33
     - 0.150, 0.138, 590
     - 0.281, 0.419
     - 4.2, 5.2
   * - fs
     - -0.16
     - 3.35 / 4.30
     - 6.92, 2.70
     - 3.14, 4.04
     - 0.169, 0.033, 398
     - 0.155, 0.256
     - 8.2, 9.2

.. list-table:: Read-error probability, worse polarity, q read 5.95 ns after clk rises (commit 938794a)
   :header-rows: 1

   * - Corner
     - 2 mV
     - 5 mV
     - 10 mV
     - 35 mV
   * - tt
     - 0.37
     - 0.14
     - 0.011
     - 1.5e-17
   * - ss
     - 0.99
     - 0.95
     - 0.67
     - 2.1e-09
   * - ff
     - 0.35
     - 0.15
     - 0.017
     - 1.7e-14
   * - sf
     - 0.68
     - 0.38
     - 0.051
     - 9.6e-17
   * - fs
     - 0.35
     - 0.14
     - 0.012
     - 3.7e-16

The threshold sigma (3.8 to 4.6 mV) is the model's estimate of the spread that the offset bench's
bisection finds. It is slightly high, because the budget refers the latch's term by g_r and the
model then amplifies it as a static offset. The row ``model_sense_delay_35mv`` holds
``sense_delay_35mv_ns`` to the specification's 1.5 ns at ss, 1.62 V, -40 and 125 C (0.894 and
0.770 ns). The planted fault ``statb_pullup_long`` (the pull-up of the output latch's statb node
gated by set at L = 1.5 um) moves both sides of the agreement, which stays at 5.5% and 2.2%, and
fails that row with 2.10 and 1.82 ns.

Notes
-----

The budget's sigma is a static input-referred figure, and the model applies it as such. The
bisection of the offset bench finds a threshold on the ramped differential, so the model's
threshold sigma, offset_sigma g_s / g_r, is the figure to compare with the ``offset_sigma`` row.

At ss and sf the preamplifier's output for 150 mV grows faster than linear in the last nanosecond
before t_sae, so the fit finds no limit within its 5 V bound and vsat_mv prints 5000. The model's
gain at t_sae is then a few percent low for the largest differentials, where the latch delay hardly
depends on it.

The native equaliser lets the outputs part by about 3% of their final difference before eq reaches
vdd/2. The model holds v at 0 until then, and its fitted tau absorbs the difference.

A read counts as wrong when q holds the other value and the latch has not decided by the deadline;
a read of the value q already holds cannot fail this way. On commit 938794a, where q was read with
clk held high 1.135 ns after sae_g, a read of a 0 after a 1 at ss, -40 C took 1.15 ns at -10 mV, so
the error probability at 10 mV was 0.67 there. With sae at the earliest edge of its window and the
deadline at sae_g's fall it is 0.0073.
