Design review
=============

The plan was reviewed before any circuit was designed, by readings that worked concrete cases
through it and recomputed its budgets. A second reading of the plan added S1 to S3. The review of
the first landing (commit 761d3ec) and of the plan for the drawn core added F1, F2 and P1 to P5. C1,
K1 and L1 were found while the core was drawn, and K2 when the synthesised sequencer replaced its
stand-in. The review of the landed design (commit ab41851) added M1 to M5 and D1 to D4, and the
review of the margin revision's plan added Q1 to Q5. The same review found two cases sound, and they
were left as they were: reads of plus and minus 300 mV in the cycle before moved the offset at tt by
under 0.1 mV, and after a full-swing read at fs the bitlines were 0.00 mV apart at the next clk rise
(both on commit 761d3ec). The review of the margin revision's first landing (commit 2323e0b) added
N1 to N9, and the review of the gain-bandwidth revision's plan G1 to G5, whose fixes were tried in
one attempt that was not landed (note on the current-source loads and neutralisation). A reading
of the datasheet against the benches' conditions added U1. Each finding below is part of the
design, and the last column names the bench or row that covers it. A row marked pending in that
column is listed in ``signoff/pending`` and is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff, 1.98 V, 125 C, pd high with clk running: flip-flop clock pins and a stock clock gate
       draw 6 to 8 uA against 2 uA.
     - Blocker
     - One NAND2 blocks clk with the raw pd ahead of every flip-flop and buffer, and the
       flip-flops are held in reset by pd.
     - powerdown bench, clk and sae toggling at 100 MHz (``powerdown_current``)
   * - R2
     - fs, 1.98 V, 125 C: the preamplifier time constant leaves a gain of 3 to 4 at a 3.0 ns
       strobe, and the offset sigma reaches 4.8 to 5.8 mV.
     - Blocker
     - Strobe at 3.7 ns, a DC gain of 6.2 to 9.8 (whole run of commit 3827cce), a latch input
       pair of 3 um2 and regeneration pairs of 2 um2, the gain at t_sae printed at every corner.
       The budget bench prints the latch's share at each corner.
     - gain bench (``gain_tsae_vv``), ``offset_sigma``, ``offset_budget``
   * - R3
     - sf, 1.62 V, -40 C: a PMOS output equaliser never turns on at a 0.8 V common mode.
     - Serious
     - Native NMOS equaliser (nfet_03v3_nvt) driven while clk is low. A low-threshold NMOS was
       tried first and measured 317 kOhm at tt, because its back bias at a 1.2 V common mode
       holds it near threshold.
     - gain bench prints ``eq_kohm`` at every corner; ``read_pattern_all_corners``
   * - R4
     - After a long power-down the bitlines sit near 0 V, and a wordline raised at the first clk
       writes the selected cell.
     - Serious
     - Wordlines held low while ready is low (a port rule, obeyed by the column's drivers), and
       ready only after a full precharge phase.
     - wakeup bench from bitlines and nbias at 0 V, both release phases, 16 cells read back
       (``wakeup``, ``wakeup_bitlines_settled``)
   * - R5
     - A sound preamplifier prints a hysteresis of about 0 mV for every sample.
     - Serious
     - Both trip points printed beside the gap, and ``hysteresis_mv`` listed as printed. The trip
       points come from one slow transient sweep up and then down, with points 0.02 mV apart,
       because .dc sweeps did not keep a latching preamplifier on its branch.
     - hysteresis bench, planted fault of a cross-coupled pair wider than the diode loads
   * - R6
     - ss, 1.62 V, -40 C with iref absent or late: an open-loop count raises ready while the tail
       is off.
     - Serious
     - copsa_bias raises bias_ok once its diode carries a set part of the nominal current, and the
       synchroniser starts only after bias_ok.
     - wakeup bench (``wakeup_nbias_at_ready``); the sequencer bench with a late or absent bias_ok
       (``sequencer_bench``)
   * - R7
     - tt, pd rising 1 ns after clk: sae fires on an unbiased preamplifier and q changes with
       ready high.
     - Minor
     - pd clears ready, asserts force and blocks sae_g asynchronously. Only the release is
       synchronised.
     - the sequencer bench's case of pd entry mid-read (``sequencer_bench``)
   * - R8
     - A whole signoff run was counted at 12 s of model loading a run, which alone fills 30 min.
     - Serious, partly refuted
     - Offset bisection inside one ngspice run, trip points from one transient, gain from .op and
       .ac. Each bench's CPU time is recorded.
     - README, CPU time per bench and the whole CI time
   * - R9
     - sf, 1.62 V, -40 C at the real currents: the input pair keeps about 0.1 V of headroom, not
       0.2 V.
     - Minor
     - Low-threshold loads at W/L = 16. The margin is printed at every corner and sample.
     - gain bench (``vds_margin_v``), row ``preamp_headroom``
   * - S1
     - A differential stepped in at clk rise reaches 77% of its response by t_sae, while a real
       bitline ramps and reaches about 49%, so the stepped offset reads low by about 1.6 times.
     - Serious
     - The offset, read35 and delay benches ramp the differential over the wordline window
       (0.2 ns to 3.5 ns after clk rise), and the gain at t_sae is taken from the same ramp.
     - ``offset_sigma``, ``read_35mv``, ``sense_delay``, gain bench (``gain_tsae_vv``)
   * - S2
     - The wake-up bench passed when reads were wrong after ready had risen, and did not check the
       bias or the bitlines at ready.
     - Serious
     - The bench counts every wrong read once ready is high, and prints nbias at ready and the
       bitlines when the first read that ready allows begins, each held by its own row at every
       corner. The bitlines are also printed at ready itself (``bitline_at_ready_mv``), where the
       precharge that follows that clk fall has only just begun: at fs they are 6.5 mV low there
       in the whole run of commit 3827cce, which is the droop of a high phase with no wordline,
       restored to 0.18 mV before the read.
     - ``wakeup_reads_after_ready``, ``wakeup_nbias_at_ready``, ``wakeup_bitlines_settled``
   * - S3
     - A sequencer on rising clk edges raises ready about 1 ns into a high phase, which cuts the
       first enabled wordline pulse short.
     - Serious
     - ready rises only after a falling clk edge, with sae low. The sequencer's flip-flops run on
       the inverted clock.
     - ``wakeup_ready_after_falling_edge`` for both release phases; ``sequencer_bench``
   * - F1
     - ff: the offset sigma of 4.43 mV from 30 samples was one draw; 300 samples of the same netlist
       gave 4.97 mV, and the extracted core, whose devices are drawn anew, would fail the 5 mV row
       about half the time.
     - Blocker
     - The output equaliser released about 1.2 to 2.5 ns after clk rise by kit delay cells, a
       larger latch, its pairs at L = 0.35 um; the attempts and their figures are in the note on
       the offset margin. At 300 samples on the extracted core of commit 9a38005 the
       sigma was 3.44 to 4.15 mV, over 4.0 mV at ff only. The release chain was shortened after
       that run for the active current, and 300 samples at ff on it gave 4.52 mV (commit 938794a),
       so the aim stays pending.
     - ``make offset300`` (outside CI), ``offset_sigma`` on the extracted core
   * - F2
     - tt, clk high: the sense path loads each bitline with about 250 fF in differential mode and
       65 fF in common mode, ten times the column's own, mostly the input pair's gate-drain
       capacitance multiplied by the gain; the imposed-differential benches hide it.
     - Serious for a user, no row
     - Printed at every corner and sample and stated in the README. Neutralising capacitors from
       each bitline to the opposite output were not added: by estimate, not simulated, they put
       about 10 fF more on each output and lower the gain reached by t_sae, which the offset can't
       spare.
     - gain bench (``cin_diff_ff``, ``cin_cm_ff``)
   * - P1
     - The core drawn and listed in place of its children: LVS and the benches lose the children's
       subcircuits, and the gain bench's device probes fail on the renumbered extraction.
     - Blocker
     - The children stay listed as schematic cells beside copsa_core's layout key. Gain, headroom,
       tail current, equaliser resistance, bitline capacitance and hysteresis come from decks that
       instantiate copsa_precharge, copsa_preamp and copsa_latch directly (``blocks`` fixture); the
       transient figures read node voltages of the extraction.
     - ``preamp_gain``, ``preamp_headroom``, ``preamp_hysteresis``
   * - P2
     - The planted hysteresis fault patches the schematic preamplifier, which an extracted core
       would no longer simulate.
     - Blocker
     - Hysteresis runs on the schematic preamplifier (P1), so the patch holds. The layout fault, a
       cross-coupled load gate strapped to its own drain, patches the layout script and is built by
       ``make gds``.
     - faults check of both configurations
   * - P5
     - copsa_core.toml's row reusing the sense fixture, which relies on cells that only
       copsa.toml lists.
     - Serious
     - A short deck, ``benches/core.sp``, includes the bias, the SR latch and the bitcell itself
       and prints node voltages only: the gain reached by t_sae from plus and minus 10 mV.
     - ``core_gain_tsae`` in signoff/copsa_core.toml
   * - C1
     - fs, 1.62 V, 125 C, a crossing of the specification's ranges: q rose on a slow decision of a
       read for a 0, and with the latch's pairs at L = 0.5 um a 6 mV read took more than 1.2 ns to
       decide (offset +7.75 mV with no mismatch on the extracted core).
     - Serious
     - A set of the SR latch needs one latch output low while the other is still high, and the
       latch's pairs at L = 0.35 um decide in time, +1.71 mV with no mismatch there on commit
       9a38005 (note on q driven high by a slow decision).
     - ``q_no_glitch_hot_low_supply``; the crossings table
   * - K1
     - The equaliser's delay chain was sized on the kit cells' schematics, which carry no junction
       or wiring capacitance: on the kit's extraction it released at 4.5 ns at ss, after sae.
     - Blocker
     - Every kit cell is simulated from its extracted layout (``parasitics = "c"``) and the chain
       sized on that (note on the equaliser release).
     - ``core_gain_tsae``; ``read_35mv`` and ``offset_sigma`` at every corner
   * - L1
     - ff and fs, 1.98 V, 125 C: the extracted core's offset with no mismatch was -2.2 mV against
       0.0 mV on the schematic, from unequal coupling of the latch's cross-coupled gate buses to
       the two sides.
     - Serious
     - The latch pairs drawn mirrored, and the cross-coupled NMOS in four rows with the order of the
       gate buses swapped in the middle two (-0.19 mV).
     - the mean of the 300-sample offset runs; the crossings table
   * - P3
     - The model and budget rows carry no samples, so each runs once per corner on the nominal
       models: a sigma can't come from the run's own offset bisections, and the StrongARM's
       regeneration pairs have no referral at an operating point.
     - Serious
     - The agreement row compares the deterministic sense delay. The model's sigma is the budget's
       matched-pair expression at that corner's operating point, computed inside the model bench.
       The regeneration pairs are referred to the latch input by a bisection with a 10 mV source
       in series with one device's gate, and the latch term was checked once against 300
       latch-alone samples at ff (``make latch300``).
     - ``offset_budget``, ``model_delay_agreement``; the latch-alone run in doc/budget.rst
   * - P4
     - A synthesised sequencer maps ``sae & ready & ~pd`` to a size-1 and3 of about 0.7 ns at ss
       into 40 fF, against 0.28 ns for the stand-in's nand3_2 and inv_4, which pushes the sense
       delay at ss, -40 C towards 1.4 ns.
     - Serious
     - The sense-enable gate and driver, the clock-blocking nand, the register clock gate, the
       precharge and equaliser drivers and the bias buffer are kit cells instantiated by name in
       rtl/copsa_wake.sv. Synthesis maps only the synchroniser, the count and their glue, and a
       test checks that the named cells survive mapping.
     - ``sense_delay``; tests/test_wake_netlist.py
   * - K2
     - The stand-in sequencer's kit cells ran from the kit's schematic netlist in every macro bench,
       since signoff applies a kit cell's ``parasitics`` key only where a deck names the cell, and
       buf_2 was defined twice in the supply-current deck.
     - Serious
     - The synthesised netlist is included by the macro fixture, so its kit cells run from their
       extracted layouts, each defined once (note on the sequencer's kit cells). The supply current
       at tt rose from 155.1 to 159.4 uA.
     - ``active_current``, ``sense_delay``, ``wakeup``
   * - M1
     - tt, the column benches: the selected cell pulls its bitline to 0.49 V by 1.6 ns, so the column
       rows pass with almost any comparator, and the 35 mV benches drive the bitlines from ideal
       sources through 1 kOhm, which soak up the latch's kick.
     - Major
     - A bench of the 16-cell column with floating bitlines, whose cell develops about 45 mV by
       sense enable from a wordline pulse of a width set at each corner, read in both polarities
       over the mismatch samples. The supply-current bench prints the test bitline's restore
       current apart.
     - ``column_small_reads``, ``column_small_signal``; ``active`` prints ``restore_ua``
   * - M2
     - sf: the kit delay cells released the equaliser 2.60 ns after clk, so the gain reached at sae
       was 2.68, and 2.00 with sae 0.3 ns early; ff released at 1.27 ns.
     - Major
     - sae is stated as a window of 3.4 to 4.0 ns after clk, and the offset, read35, delay and core
       benches run at its earliest edge. copsa_release times the release from ramps on currents
       mirrored from nbias, 0.94 to 1.43 ns after clk, with a least window of 1.6 ns held at every
       corner. The gain at t_sae stays under 3 at ff and fs, where the preamplifier's time constant,
       not the release, limits it.
     - ``release_window``; ``gain_tsae_every_corner`` and ``core_gain_tsae`` (pending at ff and fs)
   * - M3
     - ss: reads of a few millivolts changed q after clk fell, and the offset bench read q with clk
       held high, so its +4.8 mV mean came from the reading instant.
     - Major
     - q is stated valid from 1.5 ns after clk falls, and the offset, read35, delay and model benches
       read it there with clk and sae falling. The threshold with no mismatch at ss is +0.10 mV (the
       model bench's bisection), against +4.8 mV.
     - ``offset_sigma``, ``read_35mv``, ``sense_delay``, ``model_delay_agreement``
   * - M4
     - tt, 100 MHz: 159.4 uA against 160, with the tail on through the whole precharge.
     - Major
     - The tail is switched off from clk's fall until about 2 ns later by tail_en from
       copsa_release, and the kit delay cells are gone. The switch's gate was first most of
       tail_en's load and cost as much as it saved (note on the gated tail's current). The aim of
       145 uA is not met.
     - ``active_current``; ``active_current_aim`` (pending)
   * - M5
     - sf, 10 mV read: sae_g's rise pulls the preamplifier outputs down in common mode, and the input
       pair's Vds margin falls from its static value while the latch decides.
     - Major
     - The margin is measured through the decision on every sample: 0.041 V at sf on the nominal
       draw, against 0.095 V static. The load current sources and the kick's cancellation are not
       built.
     - ``preamp_headroom_decision`` (pending at sf)
   * - D1
     - The crossings table was from commit 9a38005, and the model bench was not a crossing bench.
     - Major
     - The crossings script runs the model and nbias benches too, and prints the window and the
       headroom at the decision. Its run on the present design found the model 15.0% off at ff,
       1.62 V, 125 C and the gain at t_sae under 3 at every hot crossing, both listed.
     - ``make crossings``, recorded in the README
   * - D2
     - PDK_ROOT unset or ngspice missing: two budget tests skipped.
     - Major
     - Both tests fail when the kit's models or ngspice are missing.
     - tests/test_budget.py
   * - D3
     - The sequencer's flow calls sta, which .ci/run did not check, nor magic and netgen.
     - Minor
     - .ci/run checks every tool that the run calls before it starts.
     - .ci/run
   * - D4
     - README: SIGNOFF OPEN claimed for rows that are the project's own keys, offset300's time given
       twice, figures with no run.
     - Minor
     - The sentence on the verdict corrected; the figures name their runs.
     - README
   * - Q1
     - The tail switch kicks nbias by about 30 mV an edge, and in 100 MHz steady state leaves it 7 to
       13 mV low at the release, which moves a release biased from nbias by 7 to 14%.
     - Major
     - The switch sits in the tail's source, and a device of the tail's L with its gate on nbias
       and its channel on tail_en returns the charge that the tail's gate gives up. nbias and the
       release delay are held within 1% of static in the fifth cycle at 100 MHz. The tail is gated
       during the wake-up count as in reads, since tail_en follows clk.
     - ``nbias_gated_tail``, ``release_steady``, ``wakeup_nbias_at_ready``
   * - Q2
     - Load current sources left on while the tail is off lift the outputs' common mode by 0.5 V.
     - Major
     - Not built: no load current sources yet.
     - pending
   * - Q3
     - sf, sae at its earliest edge and a release 15% late: a window of 1.39 ns and a gain of about
       2.9 at t_sae.
     - Major
     - The window is stated as 1.6 ns at least and held at every corner, and the bitline ramp ends
       0.2 ns before the earliest sae.
     - ``release_window``
   * - Q4
     - The sequencer's flow uses a die of 50 by 50 um, wider than the core.
     - Minor
     - Part of drawing the whole macro, not built yet.
     - pending (``sequencer_die_width``)
   * - Q5
     - CI at 1795 s against 30 minutes; the small-signal column bench alone could add 900 s of CPU.
     - Minor
     - The column bench reads two values a sample in one transient of about 8.3 s of CPU. The whole
       run of commit b3794a9 still took 1870 s, 70 s over the aim.
     - the CI time in the README (pending)
   * - N1
     - Every corner, nominal draw: a 10 mV threshold step on one device, bisected on the clocked
       path, moves the offset 1.28 to 1.53 V per V for the input pair and 1.2 to 1.3 times gm/gm_in
       for the loads, so the transient budget is 4.1 to 4.5 mV against the expression's 3.3 to 3.5
       mV; doc/budget.rst put the gap down to the latch.
     - Major
     - The clocked bench prints each pair's clocked sensitivity and their total beside the
       expression, which stays the row; doc/budget.rst says which term is which. At about 110 s of
       CPU a corner it is a make target with its run recorded, not a CI bench.
     - ``make clocked`` (doc/budget.rst, Clocked sensitivities)
   * - N2
     - ff and fs: each preamplifier output carries 131 and 134 fF, gm_in/C is 3.0 per ns and the
       time constant 2.6 ns against a 2.4 ns window; the gain at sae's earliest edge is 2.69 at
       worst.
     - Major
     - The gain bench prints each output's capacitance, gm_in, gm_in/C and the time constant. Load
       current sources with a retuned K were drawn and simulated on their extraction and gave no
       more gain at sae (note on the current-source loads and neutralisation); not landed.
     - gain bench; pending (``gain_tsae_every_corner``, ``core_gain_tsae``,
       ``load_current_sources``)
   * - N3
     - tt: the 8 um tail switch drops the tail from 75.3 to 69.9 uA, about 0.1 of the gain at sae on
       the drawn core at ff; pending gave sae's move as the cause.
     - Major
     - The tail at 75 uA came with the load sources and was not landed; pending gives the time
       constant as the cause.
     - gain bench's tail_ua; pending
   * - N4
     - tt, 100 MHz: 149.3 uA, of which copsa_release 15.4 uA, more than the plan's few uA; no row
       holds it.
     - Major
     - Block currents taken from ammeters in a copy of the active deck, for the landed design and
       for the attempt with load sources (27.3 uA in copsa_release there, note on the current-source
       loads). The active bench does not yet print them itself.
     - pending (``active_current_aim``)
   * - N5
     - sf, floating column, no mismatch: sae_g's rise drops the outputs' common mode 95 to 106 mV
       and leaves the input pair 22 mV above Vdsat.
     - Major
     - The column bench with ramping cell signal prints the least headroom through the decision,
       held at 0.05 V by its own row. The load sources that raise the common mode were not landed.
     - ``column_ramp_headroom_decision`` (pending at sf), ``preamp_headroom_decision`` (pending)
   * - N6
     - sf: column_small's 0.15 ns wordline develops 94.6 mV before the release, and 20 or 40 mV of
       offset against the read can't make it fail.
     - Major
     - column_ramp holds each wordline across the read window at a level set per corner for about 35
       mV at sae, prints the differential at the release and at sae, and a recorded run with a
       source against the read turns both reads wrong at 60 mV (note on the offset source). Its
       level near the access device's threshold lets the cell's own mismatch spread the signal from
       1 to 44 mV, so column_small keeps its pulses and rows beside it.
     - ``column_ramp_reads`` (pending), ``column_small_reads``, ``column_small_signal``
   * - N7
     - Every corner, clk high: the bitline load in differential mode is 242 to 432 fF a line, mostly
       the input pair's Cgd times the gain.
     - Major
     - MIM neutralising capacitors were drawn and extracted as the kit's device; 129 fF at ff but
       178 to 410 fF at sf, where the pair is near triode, and about 15 fF more on each output. Not
       landed.
     - gain bench's cin_diff_ff; pending (``bitline_neutralisation``)
   * - N8
     - ss, 100 MHz, clk high 4.0 ns with sae at 3.7 ns: every read of a 1 is wrong; no least clk
       high or low time is stated.
     - Major
     - The least times are stated from runs at ss and sf with sae at its latest edge: 4.6 ns high
       (4.5 ns reads a 10 mV 1 wrong at ss) and 4.5 ns low, and the clock bench reads plus and minus
       10 and 35 mV there. The 4.5 ns aim for the high time is missed.
     - ``clock_width_reads``; pending (``clock_width_aim``)
   * - N9
     - Datasheet against the ports, stale figures in pending, doc/model.rst and doc/budget.rst,
       wakeup_nbias_at_ready's description, row Q4 pending with no pending row, signoff's table
       labelling every row of the models configuration as schematic.
     - Minor
     - Pending's figures and doc/budget.rst's tables from runs of this design, the description
       corrected, Q4 and the table label listed in pending (the latter as a tool row). The datasheet
       and doc/model.rst's table are not regenerated.
     - pending (``datasheet_margin_revision``, ``models_table_label``)
   * - G1
     - sf, 35 mV read: with the diode's gm/Id falling at K = 0.4 and half the current in sources,
       the input pair goes into triode.
     - Blocker
     - The attempt kept K at 4/7 and the loads at a lower density; 0.059 V of decision headroom at
       sf on its schematic. Not landed.
     - note on the current-source loads and neutralisation
   * - G2
     - ff: a thick-oxide dummy as the neutralising device couples twice the Cgd it cancels, and its
       channel forms at the cold corners.
     - Major
     - MIM capacitors in the attempt, with Magic extracting a drawn MIM as the kit's device (checked
       on a single 2.1 um capacitor with its plates swapped and resized, both failing LVS). Not
       landed.
     - note on the current-source loads and neutralisation
   * - G3
     - tt: the additions of the revision put the supply current at about 164 uA.
     - Major
     - Measured at 163.9 uA on the attempt's extraction with the tail off from the latch's decision,
       so the attempt was not landed.
     - ``active_current``; pending
   * - G4
     - ss, 4.5 ns low phase: with the sources on as the tail returns, the outputs slew on half the
       tail current and are late for the release.
     - Major
     - The attempt returned the sources 0.9 ns after the tail and read plus and minus 10 and 35 mV
       right at 4.5 ns high and low at ss and sf. Not landed.
     - note on the current-source loads and neutralisation
   * - G5
     - A switch on the sources' gates kicks pbias about 0.2 V a cycle; bias_ok and the 1% rows watch
       nbias only.
     - Major
     - The attempt switched the sources in their drains with a charge-cancelling device on pbias
       (0.12% in steady state) and made bias_ok wait for pbias. Not landed.
     - note on the current-source loads and neutralisation
   * - U1
     - Datasheet: wake-up measured at two pd phases only; pd at power-up, iref's range, the offset
       mean and power-down bitlines unstated.
     - Minor
     - Conditions stated in the datasheet and README.
     - the conditions of ``wakeup`` and ``powerdown_current``
