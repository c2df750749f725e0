# Copsa

Copsa is a low-offset sense-amplifier hard macro for one SRAM column, in SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C), for the on-chip SRAM of an automotive microcontroller. The
bitlines are precharged to vdd by PMOS devices. A continuous-time NMOS preamplifier with partial
positive feedback amplifies the bitline differential about eight times, a StrongARM latch decides
on the sense-enable edge, and an SR latch holds the data until the next read. An NMOS mirror with
a MOS decoupling capacitor biases the preamplifier from a 10 uA reference current, and a sequencer
written in SystemVerilog blocks the clock in power-down and holds q low until the bias and bitlines
have settled. The datasheet, doc/datasheet.md, is still the one generated from the run of commit
938794a, before the margin revision that this README describes.

The preamplifier's diode-connected PMOS loads sit in parallel with a cross-coupled PMOS pair of
K = 0.75 times their W/L. The gain is then about gm_in/(gm_diode(1-K)), while the loop gain of
the cross-coupled pair stays at K squared, so it never latches. The input pair is thick-oxide
(nfet_g5v0d10v5, 40 um by 1 um), whose larger threshold leaves headroom under the low-threshold
loads at sf and -40 C. The preamplifier's outputs are held together while clk is low and released
1.0 to 1.5 ns after clk rises by copsa_release, from a ramp on a current mirrored from nbias, which
leaves at least 1.6 ns of amplification before sae's earliest edge at every corner. The
preamplifier's tail is switched off by tail_en, also from copsa_release, from clk's fall until about
2 ns later, since nothing is amplified while the outputs are held together. The switch is placed in
the tail's source, and an NMOS with its gate on nbias and its source and drain on tail_en takes and
returns the charge that the tail's gate gives up and takes back at each edge. The latch's pairs are
at L = 0.35 um, short enough to decide a few millivolts within 1.2 ns at fs, 1.62 V, 125 C.

```
 vdd                                                   vdd
  |                                                     |
  bl ---+--[precharge and equaliser]--+--- blb      copsa_bias <--- iref
        |          (pre_n)            |                 | nbias, bias_ok
        +------> copsa_preamp <-------+ <---------------+
                  | outp  outn    (native NMOS equaliser while clk is low)
                  v       v
                 copsa_latch (StrongARM) <--- sae_g
                  | op_n  on_n
                  v       v
                 copsa_srlatch ---> q            (force holds q low)
  clk, sae, pd, bias_ok --> copsa_wake --> pre_n, evaluate, sae_g, force, pd_bias, ready
  evaluate, nbias, pd_bias --> copsa_release --> eq, tail_en (to copsa_preamp)
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | macro supply, 1.62 to 1.98 V; the bitcells have their own supply |
| bl, blb | analog | bitlines of the column, precharged to vdd |
| clk | input | read clock; low precharges, high evaluates; may run during power-down |
| sae | input | sense enable; rises 3.4 to 4.0 ns after clk rises (3.7 ns nominal) and falls with clk |
| pd | input | power-down, active high, asynchronous to clk |
| iref | analog input | 10 uA reference current sunk by the macro, not drawn from vdd |
| q | output | read data, valid from 1.5 ns after clk falls until sae next rises; low while ready is low |
| ready | output | high once the wake-up has finished; every wordline must stay low while ready is low |

ready rises on the sixth clk falling edge after both the release of pd and bias_ok (two
synchroniser stages and a count of four), so the first read that it allows has a whole high
phase. At 100 MHz the clock is high for 5 ns, and the wordline must be low again 0.2 ns before sae
rises. The offset, read35, delay and core benches run at sae's earliest edge (3.4 ns), with the bitline
differential ramped from 0.2 ns after clk rises until 0.2 ns before sae, and read q 1.5 ns after clk
falls. A read that the latch has not decided when sae falls leaves q at its last value.

## Results

Figures from the whole `.ci/run` of commit b3794a9 in a clean clone with an empty HOME (26 December
2026, signoff 1.6c), at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff
(1.98 V, 125 C), sf (1.62 V, -40 C) and fs (1.98 V, 125 C), with 30 fixed-seed mismatch samples
where a row asks for them. Worst is the worst corner or sample against the limit. The transient
rows (read pattern, offset, read35, column_small, nbias, delay, wake-up, currents) simulate
copsa_core as its Magic extraction (capacitance only), and the kit's standard cells, the sequencer's
included, as their extracted layouts. copsa_release, copsa_bias and copsa_srlatch run from their
schematics with estimated wire loads. The gain, headroom and hysteresis rows probe devices, so they
run on the schematic preamplifier and latch, as the specification names the gain row. The budget is
an expression evaluated at the schematic operating point, and the model's rows come from the model
fitted on the extracted core.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_pattern_typical, wrong reads of 32 | 0 | 0 | tt |
| read_pattern_all_corners, wrong reads of 32 | 0 | 0 | every corner |
| offset_sigma, extracted core | 5 mV | 4.63 mV (3.85 to 4.63) | ff |
| read_35mv, wrong reads, extracted core | 0 | 0 | every sample |
| sense_delay, sae to q at 35 mV, extracted core | 1.5 ns | 1.16 ns (1.03 at 125 C) | ss, -40 C |
| preamp_gain, schematic | 5 to 15 V/V | 6.47 to 10.42 V/V | sf, ss |
| preamp_hysteresis, schematic | 0.5 mV | 0.125 mV | ff |
| wakeup | 150 ns | 84.7 ns | ss |
| powerdown_current | 2 uA | 1.43 uA | ff |
| active_current | 160 uA | 149.3 uA | tt |
| offset_budget, matched-pair expression | 5 mV | 3.46 mV (3.24 to 3.46) | ff |
| model_delay_agreement, model against the extracted core | 15% | 8.38% (2.58 to 8.38) | ff |
| sequencer_bench, failed checks of 2942 | 0 | 0 | Icarus |
| sequencer_reset, unknown outputs | 0 | 0 | Icarus |
| sequencer_route, violations after detailed routing | 0 | 0 | stock flow |
| sequencer_setup_slow, sequencer_hold_slow | 0 ns | 0.050 ns, 0.588 ns | ss, 1.60 V, -40 C Liberty, 5% derate |
| sequencer_setup_fast, sequencer_hold_fast | 0 ns | 0.343 ns, 0.105 ns | ff, 1.95 V, -40 C Liberty, 5% derate |
| offset_sigma_stretch (gates nothing) | 3 mV | 4.63 mV, missed | ff |
| sense_delay_stretch (gates nothing) | 1 ns | 1.16 ns, missed | ss, -40 C |

The project's own rows:

| Row | Limit | Worst | Where |
|---|---|---|---|
| preamp_headroom, input pair Vds less Vdsat, schematic | 0.05 V | 0.069 V | sf |
| preamp_headroom_decision, the same while the latch decides | 0.05 V | 0.025 V, missed (29 of 150 samples) | sf |
| wakeup_reads_after_ready | 0 | 0 | every corner |
| wakeup_nbias_at_ready, against the same clk phase later | 1% | 0.42% | ff |
| wakeup_bitlines_settled | 5 mV | 0.10 mV | sf |
| wakeup_ready_after_falling_edge | 1 | 1 | every corner |
| active_reads | 0 | 0 | tt |
| active_current_aim | 145 uA | 149.3 uA, missed | tt |
| column_small_reads, wrong reads of 2 a sample | 0 | 0 | every sample |
| column_small_signal, bitline differential at sae | 30 to 60 mV | 32.4 to 50.6 mV | ss, sf |
| nbias_gated_tail, nbias in steady state against static | 1% | 0.24% | fs |
| release_steady, release delay in steady state against static | 1% | 0.49% | ss |
| release_window, release to sae's earliest edge | 1.6 ns | 1.86 ns | ss |
| gain_tsae_every_corner, extracted core | 3 V/V | 2.69 V/V, missed (56 of 150 samples) | fs |
| q_no_glitch_hot_low_supply | 160 mV | 0.82 mV | fs, 1.62 V, 125 C |
| model_sense_delay_35mv, sae_g to q, model | 1.5 ns | 0.885 ns (0.770 at 125 C) | ss, -40 C |
| core_gain_tsae, the drawn core alone | 3 V/V | 2.92, missed | ff |

signoff ended SIGNOFF OPEN for the macro and for the drawn core: every row of the specification is
met, and the four project rows marked missed stand in `signoff/pending` with their reasons. DRC in
both decks, LVS and the extraction of the drawn core pass. The run took 1870 s on 8 cores, of which
signoff reported 1276 s for the macro's rows and 579 s for its faults. Each planted fault
was caught: the cross-coupled pair wider than the diode loads failed preamp_hysteresis with 3.7 to
23.5 mV over the 150 samples, the sequencer that ends its count one edge early failed
sequencer_bench with 12 failed checks, the output latch's statb pull-up drawn ten times too long
failed model_sense_delay_35mv with 2.09 ns at ss, -40 C (1.82 ns at 125 C), and the cross-coupled
load gate strapped to its own drain in the layout failed LVS of the drawn core.

Against the run of commit 938794a, before the margin revision, the offset sigma rose at every corner
but ss (4.22 mV at tt, 3.85 mV at ss, 4.63 mV at ff, 4.19 mV at sf and 4.47 mV at fs, against 3.78 to
4.26 mV). sae now rises at the earliest edge of its window, 0.3 ns sooner, copsa_release releases the
equaliser earlier at sf, where the preamplifier's mismatch is then amplified for longer, and the tail
switch costs 7% of the tail current. The wake-up and sense delay are unchanged, and the supply
current fell by 10 uA.

Other figures of the same run, at the first mismatch sample of each corner. The gain at t_sae is
reached by sae's earliest edge from a 10 mV bitline differential ramped until 0.2 ns before it, on
the extracted core. The release is eq through half the supply after clk, and the window runs from
there to sae's earliest edge. The bitline capacitance is the load that the sense path puts on each
bitline with clk high, 16-cell column included, from an .ac run at 10 MHz through the fixture's
1 kOhm sources, in differential and in common mode.

| Corner | DC gain (V/V) | Gain at t_sae (V/V) | Preamplifier output at t_sae, 35 mV (mV) | Release (ns) | Window (ns) | Tail (uA) | Output time constant (ns) | Equaliser (kOhm) | Bitline, differential (fF) | Bitline, common mode (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.11 | 3.65 | 127 | 1.12 | 2.28 | 69.9 | 2.19 | 1.44 | 276 | 84 |
| ss | 8.86 | 3.96 | 139 | 1.47 | 1.93 | 71.2 | 1.76 | 0.96 | 322 | 90 |
| ff | 8.11 | 2.86 | 99 | 1.00 | 2.40 | 68.9 | 2.58 | 2.21 | 255 | 83 |
| sf | 7.05 | 3.28 | 117 | 1.41 | 1.99 | 67.4 | 1.63 | 0.74 | 432 | 105 |
| fs | 7.75 | 2.73 | 95 | 0.96 | 2.44 | 72.2 | 2.48 | 3.23 | 242 | 84 |

The DC gain, tail, time constant, equaliser and bitline figures come from the schematic blocks with
the drawn core's extracted wire loads, the others from read35 on the extracted core.

The input pair's gate-drain capacitance, multiplied by the preamplifier's gain, is most of the
differential figure, about ten times the column's own capacitance. A cell must discharge it, so an
array with longer bitlines or weaker cells needs the wordline window checked against it, as the
small-signal column bench does for the test column.

### Offset at 300 samples

A row gated on 30 samples is one draw, and its sigma scatters by about 13%. The design aims at a
sigma of 4.0 mV or less at 300 samples at every corner, the budget that keeps a 30-sample draw under
5 mV with 95% confidence. `make offset300` runs 300 samples at every corner outside CI.

At ff, where the 30 samples of CI give the largest sigma, `signoff sim signoff/copsa.toml offset
--corner ff --samples 300 -j 8` on the work tree of commit b3794a9 (617 s on 8 cores, 4755 s of CPU)
gave a sigma of 4.36 mV with a mean of -0.01 mV. Its ten groups of 30 ranged from 3.18 to 5.45 mV,
two of them over the specification's 5 mV, and the first 30, as CI draws them, gave 4.63 mV. The
other corners were not run at 300 samples on this design; their 30-sample sigmas are 3.85 to 4.47
mV.

On earlier designs the aim was met at every corner but ff: 3.44 to 4.15 mV on the extracted core of
commit 9a38005, whose kit delay chain released the equaliser 0.2 to 0.8 ns later, and 4.52 mV at ff on
the work tree that became commit 938794a. The aim stays unmet and is listed in `signoff/pending`,
with the attempts recorded in the note on the offset margin. The levers not built yet are the load
current sources, which lower the loads' share, and the cancellation of the latch's kick.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
supply and temperature ranges that the locked corners leave out, and the extracted core with its
passives skewed against the transistors (benches/passives.toml, which CI does not run), with no
mismatch. The table is from the run on commit d985113 with a clean work tree (the design of commit
b3794a9; 3986 s of CPU, 1041 s on 8 cores). That run's own table marked the model bench failed at
every crossing, because the script looked for a deck and a command bench leaves only the header that
its decks include; the script was mended to read that header, and the table below was written again
from the same runs' logs.

| Crossing | gain_vv | vds_margin_v | vds_margin_decision_v | eq_kohm | tail_ua | cin_diff_ff | read35 errors | preamp_mv | gain_tsae_vv | window_ns | nbias_steady_pct | release_error_pct | offset_mv | q_glitch_mv | sense_delay_ns | wakeup_ns | errors_after_ready | nbias_at_ready_pct | bitline_error_mv | ready_after_falling | ipd_ua | delay_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1.62v_125c | 7.713 | 0.2845 | 0.1787 | 2.351 | 71.05 | 249.6 | 0 | 97.66 | **2.796 MISS** | 2.148 | 0.1143 | 0.4464 | -0.04394 | 0.5581 | 1.027 | 84.72 | 0 | 0.208 | 0.01953 | 1 | 0.0476 | 1.842 |
| ff_1.98v_-40c | 10.38 | 0.421 | 0.2553 | 0.9073 | 71.52 | 286.7 | 0 | 166.3 | 4.678 | 2.384 | 0.1303 | 0.2898 | -0.07324 | 0.5055 | 0.4507 | 84.32 | 0 | 0.3824 | 0.1092 | 1 | not run | 2.29 |
| ff_1.62v_125c | 7.924 | 0.3991 | 0.2415 | 2.123 | 67.83 | 249.8 | 0 | 97.48 | **2.806 MISS** | 2.373 | 0.06629 | 0.2666 | -0.1318 | 0.8779 | 0.7171 | 84.53 | 0 | 0.3259 | 0.0783 | 1 | 0.8007 | **15 MISS** |
| fs_1.62v_125c | 7.606 | 0.5256 | 0.3782 | 3.062 | 70.69 | 237.7 | 0 | 92.1 | **2.658 MISS** | 2.327 | 0.0872 | 0.377 | -0.07324 | 0.8238 | 0.8668 | 84.65 | 0 | 0.2425 | 0.07348 | 1 | 0.5359 | 2.016 |
| sf_1.98v_125c | 7.516 | 0.23 | 0.06366 | 1.862 | 70.77 | 271.8 | 0 | 102.4 | **2.92 MISS** | 2.352 | 0.08323 | 0.03645 | -0.1904 | 0.6514 | 0.6022 | 84.42 | 0 | 0.4037 | 0.05674 | 1 | 0.1187 | 5.048 |
| fs_1.62v_-40c | 10.63 | 0.4762 | 0.3775 | 1.226 | 72.56 | 280.1 | 0 | 155.8 | 4.416 | 2.208 | 0.05888 | 0.3651 | 0.2783 | 0.4671 | 0.8139 | 84.57 | 0 | 0.2109 | 0.1033 | 1 | not run | 3.748 |
| ss_1.62v_-40c_rc_low | 8.811 | 0.2299 | 0.1702 | 0.9588 | 72.46 | 316.9 | 0 | 145 | 4.071 | 1.97 | 0.1173 | 0.4948 | 0.1025 | 0.3578 | 1.163 | 84.65 | 0 | 0.1733 | 0.003977 | 1 | not run | 5.762 |
| ff_1.98v_125c_rc_high | 8.127 | 0.4719 | 0.253 | 2.212 | 69.85 | 249.5 | 0 | 101.6 | **2.924 MISS** | 2.436 | 0.1677 | 0.08003 | -0.1904 | 1.177 | 0.5384 | 84.4 | 0 | 0.4248 | 0.06864 | 1 | 1.433 | 8.382 |

The gain at t_sae misses 3 at every hot crossing, as at ff and fs, and stands in `signoff/pending`
with its row. The model's sense delay is 15.0% off the extracted core at ff, 1.62 V, 125 C, just past
the agreement row's 15%, which is held at the five corners. It is listed in `signoff/pending`, as the
model's 28.0% at tt, 125 C is. Every other figure meets its row, and the 35 mV reads are right at
every crossing with a sense delay of 1.16 ns or less.

Rows and parts not met or not built yet stand in `signoff/pending`, which CI prints.

### Small-signal column bench

The column_small bench (project rows column_small_reads and column_small_signal) reads the 16-cell
test column with its bitlines floating, held only by the core's own precharge, so the latch's kick,
the preamplifier's Miller load and its offset act on a real cell. Cell 0 holds a 1 and is read in the
first cycle while every other cell holds a 0. Cells 2 to 15 are then written to 1 in one cycle, and
cell 1, which holds a 0, is read in the third. The two read wordlines come from bench sources through
200 ohm at the cell supply's level, with 50 ps edges and a width set at each corner
(benches/column_small) for about 45 mV at sense enable without mismatch:

| Corner | Wordline width (ns) |
|---|---|
| tt | 0.124 |
| ss | 0.21 |
| ff | 0.09 |
| sf | 0.153 |
| fs | 0.12 |

Over the 30 samples of each corner in the run named in Results every read was right, and the lesser
differential of the two reads at sense enable ranged as follows:

| Corner | dv_mv (mV) |
|---|---|
| tt | 35.2 to 48.3 |
| ss | 32.4 to 49.8 |
| ff | 36.7 to 49.0 |
| sf | 33.2 to 50.6 |
| fs | 33.8 to 46.2 |

The cell swings a floating bitline by about 160 mV in 0.2 ns at full drive, so the pulse is short,
and the column's own and2_1 drivers set its width with their mismatch: with them the signal ranged
from 26 to 91 mV over 30 samples (note on the small-signal column wordline). The bench prints the
wrong reads (errors), the lesser bitline differential of the two reads at sense enable (dv_mv), and
the lesser preamplifier output there (preamp_mv). Two effects of the floating bitlines show in the
waveforms. While the preamplifier amplifies, its input pair's gate-drain capacitance takes about a
third of the cell's differential (73 mV at the end of the wordline pulse, 46 mV at sense enable at tt
without mismatch). At sae_g's rise both bitlines dip by about 45 mV together, and the differential
loses only a few millivolts before the latch decides.

The active bench also prints restore_ua, the current that the column's cells draw from the bitlines,
which the precharge puts back from vdd, averaged over the same window as the supply current. It is
about 21.5 uA at tt, from the test cell's full swing of the bitline in every read.

## Offset budget

The `budget` bench (copsa/budget.py, doc/budget.rst) evaluates the matched-pair expression of "CMOS
voltage amplifiers", section 3.1.4, at each corner's operating point on the schematic blocks. The
threshold constants are the PDK's own mismatch constants of the continuous models that every bench
simulates. Those models carry no beta mismatch, so the beta terms use the per-bin toxe mismatch of
the PDK's binned models, since beta goes as 1/toxe. The loads are referred to the input by
gm_load/gm_in, which weights the cross-coupled pair by K. The StrongARM's regeneration pairs are off
at any operating point, so each is referred to the latch input by two bisections with a 10 mV source
in series with one device's gate, and the latch term is divided by the gain that the preamplifier
reaches by t_sae from the ramped bitline signal.

| Corner | Budget (mV) | Simulated sigma, 30 samples (mV) | Budget below simulation | Latch over gain at t_sae (mV) | Gain at t_sae (V/V) |
|---|---|---|---|---|---|
| tt | 3.26 | 4.22 | 23% | 0.92 | 4.01 |
| ss | 3.24 | 3.85 | 16% | 0.82 | 4.26 |
| ff | 3.46 | 4.63 | 25% | 1.36 | 3.23 |
| sf | 3.38 | 4.19 | 19% | 1.03 | 3.42 |
| fs | 3.38 | 4.47 | 24% | 1.36 | 3.20 |

Figures from the run named in Results. The budget lies 16 to 25% below the simulated sigma, and at
ff (25.3%) just past the 25% that the expression is trusted to. The gap follows the one thing the expression
leaves out: the preamplifier's own mismatch is amplified from the equaliser's release as a step,
while the bitline signal only ramps in, so by t_sae a mismatch has seen more gain than the signal.
The bench prints the ratio of the two gains (static_gain_tsae_vv against gain_tsae_vv): 1.49 at tt,
1.59 at ff and 1.38 at sf, larger than on the kit delay chain (1.39, 1.53 and 1.19), because
copsa_release releases earlier. With the preamplifier's terms scaled by that whole ratio the bench
prints 4.75 mV at tt and 5.23 mV at ff (offset_sigma_tsae_mv, not gated), an upper bound, since the
latch goes on integrating after t_sae. The budget's gain at t_sae comes from the schematic blocks and
lies above read35's on the extracted core.

The latch term was checked once outside CI against the latch alone: `make latch300`, 300 fixed-seed
samples (seeds 1 to 300) at ff, gave a sigma of 4.39 mV and a mean of +0.35 mV, against the budget's
latch term of 4.28 mV in threshold mismatch, which is all that the samples vary (4.36 mV with beta).
That run was made on the work tree that became commit 938794a, in 608 s of CPU.

## Sense-path model

model/copsa_sense_model.sv is a real-number SystemVerilog model of copsa_core with its output latch
(doc/model.rst). The input-referred offset has a mean and a sigma, the preamplifier is a first-order
stage of gain g and time constant tau released by eq, the latch decides the sign of the preamplifier
output v at the rise of sae_g after t0 + tau_l ln(V1/|v|), and q follows after the output latch's set
or reset delay. The `model` bench (copsa/model.py) fits these at each corner from short transients of
the extracted core in the same run: the mean from a bisection that reads q late enough to measure
the static offset, the sigma from the offset budget at that corner, the gain and time constant from
the preamplifier's response to plus and minus 15 mV, and the latch's delays from 28 reads around
the threshold. It then compares the model's sae_g-to-q delay with the extracted core's at 2, 5, 10,
20, 35, 70 and 200 mV in both polarities, which the fit does not use, and prints the read-error
probability.

| Corner | Largest delay gap | Gain (V/V) | Time constant (ns) | t0 (ns) | tau_l (ns) | V1 (mV) | Set, reset delay (ns) | Read-error probability at 10 mV | at 35 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.6% | 11.21 | 3.75 | 0.137 | 0.044 | 612 | 0.19, 0.30 | 0.012 | 5.6e-16 |
| ss | 5.8% | 10.73 | 2.93 | 0.170 | 0.171 | 666 | 0.31, 0.47 | 0.0073 | 2.1e-18 |
| ff | 8.4% | 9.03 | 3.99 | 0.135 | 0.027 | 426 | 0.14, 0.23 | 0.020 | 1.2e-13 |
| sf | 4.1% | 9.18 | 3.11 | 0.139 | 0.136 | 649 | 0.28, 0.42 | 0.010 | 1.2e-16 |
| fs | 2.7% | 7.87 | 3.56 | 0.174 | 0.039 | 237 | 0.16, 0.26 | 0.017 | 2.4e-14 |

Figures from the run named in Results. The model reads q where it is valid, 1.5 ns after clk falls,
and a read counts only if the latch decides before sae_g falls with clk, so the error probability at
10 mV at ss, 0.67 when q was read with clk held high, is now 0.0073 and follows the offset. For latch
inputs under about 4 to 12 mV at tt, ff and fs the output latch's first set or reset falls short (q
moves by about 0.3 V and back) and q switches later, so the model carries a slower branch below that
input; without it the gap at fs was 23% at 2 mV. The model bench takes 120 to 140 s of CPU a corner.
The model does not yet hold the noise estimate that the read-error probability should add to the
threshold sigma. One run at tt with 125 C, a crossing and not a corner of the agreement row, gave
28.0% at +2 mV on commit e0cad11, where the transistors missed the first try and the model did not;
it is listed in `signoff/pending` (note on the model at that crossing).

## Wake-up sequencer

rtl/copsa_wake.sv is the sequencer. The gates that the analog timing rests on are kit cells
instantiated by name: the clock-blocking nand2_1 (clk ahead of every flip-flop, blocked by the raw
pd), the sense-enable nand3_2 and inv_4, the precharge driver nand2_2, the inverter that drives
evaluate, the bias buffer, the ready buffer and the or2_1 that stops the register clock once ready is high.
Synthesis maps only the two-stage synchroniser of bias_ok, the count of four clk falling edges, ready
and their glue. `make wake` runs yosys on the source with the PDK's typical Liberty and types the
result out as build/wake/copsa_wake.spice (copsa/wake_netlist.py), which the macro fixture includes,
so every transistor bench runs the SystemVerilog's own gates. tests/test_wake_netlist.py checks that
the named cells survive mapping.

| Instance | Cell | Function |
|---|---|---|
| xpdb | inv_2 | pd_n, for the gates and the flip-flops' asynchronous resets |
| xclkgate | nand2_1 | clkn_g = not(clk and pd_n), the only gate that sees clk in power-down |
| xprecharge | nand2_2 | pre_n, low while clk is low |
| xevaluate | inv_1 | evaluate = clk and pd_n, for copsa_release |
| xsaenand, xsaedrive | nand3_2, inv_4 | sae_g = sae and ready and not pd |
| xgclk | or2_1 | register clock, held high once ready is high |
| xready, xbias | buf_2, buf_1 | ready pin, pd_bias |
| synthesised | 5 dfrtp_1 and 5 gates | synchroniser, count of N = 4, ready, force = not(ready and pd_n) |

benches/sequencer holds a self-checking Icarus bench of the source around the sense-path model
(release of pd at both clk phases, pd entry in the middle of a read, bias_ok late, absent, or dropping
before ready, sae blocked before ready, ready only after N counted falling edges with clk and sae
low, correct data once ready) and a reset test that fails on any unknown output
(copsa/sequencer_sim.py). copsa/sequencer_flow.py runs the stock OpenROAD flow on the source
(flow/copsa_wake) with the PDK's ss 1.60 V, -40 C and ff 1.95 V, -40 C Liberty as its slow and fast
corners, then times the routed design in OpenSTA one corner at a time with a 5% derate. The named
cells are marked dont_touch for the flow, and the clock tree is built on the register clock alone,
because the tree builder otherwise rewired the precharge and equaliser cells. The benches model
copsa_release by its two delays (benches/sequencer/copsa_release_delay.sv). The flow takes about a
minute.

## Equaliser release

copsa_release (cells/copsa_release.spice) times the preamplifier's output equaliser and the enable of
its tail from evaluate, which copsa_wake drives high while clk is high and pd is low. While evaluate
is low a pmos holds a small node at vdd. When evaluate rises the node falls at a current mirrored from
nbias into its own capacitance, a MOS capacitor and the gates of a detector inverter, and eq falls
once the detector trips:

    t_release = t_gates + C_ramp (V_start - V_trip) / I_mirror

with C_ramp about 10 fF, I_mirror 8.8 uA at nominal bias, and V_start below vdd by the charge that
the ramp shares with the switch's source as evaluate rises. The detector's regular pmos trips later
at 1.62 V and -40 C, where it has the least gate drive, so the release is earliest at ff and fs,
whose preamplifier is slowest and whose gain at t_sae needs the release by about 1 ns, and latest at
ss and sf. eq rises through a nand as soon as evaluate falls. tail_en is the same circuit started by
evaluate's fall, with a low-threshold detector: it falls with clk and rises again 1.7 to 2.3 ns
later, and switches the preamplifier's tail. In power-down nbias is clamped to vss, and three
minimum nmos on pd_bias hold the nodes that would otherwise float, with eq and tail_en high.

| Pin | Direction | Function |
|---|---|---|
| evaluate | input | high while clk is high and pd is low |
| nbias | analog input | the preamplifier's bias, mirrored into both ramps |
| pd_bias | input | power-down, high |
| eq | output | equaliser on while high; falls t_release after evaluate rises |
| tail_en | output | tail on while high; low from evaluate's fall until the tail ramp trips |

The release and the window at each corner are in the table of Results. The least window over every
sample of the run is 1.86 ns, at ss, against the stated 1.6 ns (row release_window). The gain at
t_sae at ff and fs is set by the preamplifier's time constant there, not by the release: an ideal
release at 0.5 ns gave 3.06 at ff and 2.92 at fs on read35 without the tail switch. The earlier
release raises the offset at ff and sf against the kit chain on the same draw (note on the offset
margin).

## Gated tail

The preamplifier's tail runs only while a read needs it. tail_en from copsa_release falls with clk,
after the latch has decided, and rises again 1.7 to 2.3 ns later, so the outputs and their common mode
are back before the next clk rise. The switch is an 8 um nfet_01v8 in the tail's source. As it opens,
the tail's source rises and the tail's gate gives its channel charge back to nbias, and as it closes
the gate takes the charge again. An nfet_01v8 of the tail's L (4 um by 1 um), with its gate on nbias
and its source and drain on tail_en, forms its channel while tail_en is low and takes and returns the
same charge at the same edges (note on the kick of the tail switch). The nbias bench runs five
clk cycles at 100 MHz and holds nbias at the release and at the earliest sae, and the release delay
itself, within 1% of their static values in the fifth cycle (rows nbias_gated_tail and
release_steady). The tail follows clk during the wake-up count as in reads, so the first read after
ready sees the same bias as every later one.

The gate of the switch and of the cancelling device are most of tail_en's load, which is charged
every cycle. With a 30 um switch the gating saved no current at all (note on the gated tail's
current). With the present sizes the supply current at tt splits as follows, from ammeters on each
block's supply in a copy of the active deck on the work tree of the design (run once, not kept):

| Block | Current at tt, 100 MHz (uA) |
|---|---|
| copsa_core, with the test bitline's restore current of 21.5 | 108.9 |
| copsa_wake | 17.3 |
| copsa_release | 15.4 |
| copsa_srlatch | 5.9 |
| copsa_bias | 1.7 |
| total | 149.3 |

The aim of 145 uA is not met, and stays listed in `signoff/pending` with three recorded attempts.

## Layout

copsa_core (precharge, preamplifier and latch) is drawn by `layout/copsa_core.py`, a klayout.db
script that draws each device from its layers, since the kit's PCells can't be loaded here, and
writes build/gds/copsa_core.gds (`make gds`). It measures 20.86 by 80.25 um (1674 um2). From the top:
the precharge, the latch's reset and PMOS pairs in one n-well, the latch's four NMOS rows, tail and
input rows,
the preamplifier's loads, its input pair and equaliser in the thick-oxide region, and its tail with
the tail's switch and the cancelling device on nbias, each in its own guard ring. The layout is mirror-symmetric about the vertical axis, with bl, outp, xp and op_n on one
side and their partners on the other, on met3 trunks.

![copsa_core layout](doc/copsa_core_layout.png)

| Group | Arrangement |
|---|---|
| preamplifier input pair | eight fingers of 5 um a side in two rows, ABBA over BAAB, grounded dummies at both ends |
| diode loads and cross-coupled pair | one array of 14 unit fingers of 2.8 by 0.7 um over two rows, common centroid for each pair, dummies tied to vdd |
| latch input pair | four fingers a side, mirrored about the axis |
| preamplifier tail | four fingers on the axis, the switch's eight fingers below them, the cancelling device as one finger a side |
| latch regeneration pairs | mirrored about the axis; the NMOS in four rows of one finger a side, with the order of the two cross-coupled gate buses swapped in the middle two rows, and the PMOS in one row of two fingers a side |

The extraction puts 18.6 fF of wiring on outp and outn, 14.5 and 14.6 fF on op_n and on_n, 19.7 and
19.6 fF on bl and blb, 6.9 fF on nbias and 4.2 fF on tail_en, 188 fF in all. The cross-coupled gate
buses of the latch must cross the other side's fingers, and in one order only they coupled enough
more to one output to give -2.4 mV of offset at ff, 125 C, so the four rows swap them in the middle
(note on the systematic offset from the latch's wiring). signoff/copsa_core.toml judges the drawn
core: DRC in KLayout's deck and in Magic's full rules, LVS, extraction, and the row core_gain_tsae,
the gain reached by sae's earliest edge on the extracted core alone from benches/core.sp. Its
planted fault, a cross-coupled load gate strapped to its own drain in a patch of the layout script,
must fail LVS.

In the run named in Results the core's own configuration passed DRC in both decks, LVS and the
extraction, and caught its layout fault. core_gain_tsae gave 2.92 V/V at ff against at least 3,
since sae moved to the earliest edge of its window (3.11 at 3.7 ns on commit 4373174), and it stands
in `signoff/pending`.

`layout/plot_core.py` generated doc/copsa_core_layout.png from the GDS (`make plot`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines, which runs
the benches at every corner and holds each figure to the specification's limits. Its last line is
the verdict, and only SIGNOFF PASS is signed off. A row of `signoff/pending` keyed by a check of a
configuration (copsa:spec:ROW) turns that row's miss into SIGNOFF OPEN, which is not signed off. The
rows under the project's own keys, with no colon, are printed by `make test` and leave the verdict as
it is. signoff/copsa.toml holds the specification's rows for the macro and
signoff/copsa_core.toml the drawn core's DRC, LVS, extraction and own row; `make test` runs both.

signoff applies a kit cell's `parasitics = "c"` only where a deck or a fixture that it includes names
the cell. The children of a project schematic come from the PDK's schematic netlist instead, so the
sequencer's netlist is included by the macro fixture rather than listed as a cell, and its kit cells
run from their extracted layouts like every other kit cell of the benches.

## Use

On a fresh machine with ngspice, Magic, netgen, Icarus Verilog, yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, signoff, Python 3 with
numpy, pytest and klayout, and make:

    make read        # the main job: 1010 and 0101 written into the column and read back at tt
    make test        # the pytest tests, the open items of signoff/pending, then both signoff runs
    make gds         # build/gds/copsa_core.gds from layout/copsa_core.py
    make wake        # build/wake/copsa_wake.spice, synthesised from rtl/copsa_wake.sv
    make plot        # doc/copsa_core_layout.png from the GDS
    make offset300   # outside CI: 300 offset samples at every corner
    make latch300    # outside CI: 300 samples of the latch alone at ff, about 11 minutes on one core
    make crossings   # outside CI: the crossings table in build/crossings/table.md
    make datasheet RUN="..."   # doc/datasheet.md and its plots from the whole run in build/signoff/copsa

`make read` prints the wrong reads (`errors`), the reads judged (`reads`) and the least margin of
q from half the supply. `make test` is the test command that CI runs: `.ci/run` installs what it
uses (make from Debian, pytest, numpy and klayout from PyPI) and then calls it. The datasheet's
plots need matplotlib from PyPI, which CI does not install.

doc/datasheet.md is generated by copsa/datasheet.py from doc/datasheet.in.md and the figures of a
whole signoff run (spec/values.csv and the benches' printed figures); the committed one names its run.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the macro's analog blocks, one hand-written SPICE subcircuit a file |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the sense path and its own testbench |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the sequencer |
| `layout/` | the klayout.db script that draws copsa_core, and the script that plots it |
| `column/` | bench equipment: the 6T bitcell, the 16-cell column with wordline drivers gated by ready, the write driver |
| `benches/` | plain ngspice decks, one a row, and their fixtures |
| `copsa/` | waveform measurements run after a deck, the budget, model and sequencer command benches, the sequencer's netlist writer, the crossings runner and the datasheet generator |
| `tests/` | pytest tests, planted faults under `tests/faults/` |
| `signoff/` | the signoff configurations of the macro and of the drawn core, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, design review table, notes on design failures, the budget and the model, the layout plot |

## Run time

CPU time of one `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` of each bench, measured with
`/usr/bin/time` (user and system), one ngspice thread a run as signoff sets it. It includes
signoff's own start-up, a second or two, the extraction of the core and of the kit cells, and the
wake-up bench's waveform post-processing. The last column is the number of such runs in a whole
signoff run. The offset, read35, gain, nbias and column_small figures were measured on the work tree
of the margin revision while another run used the machine, the others on earlier commits (named).

| Bench | Corner measured | CPU a run (s) | Runs in a whole run |
|---|---|---|---|
| read_pattern | tt, commit 6fe234d | 191.1 | 5 |
| wakeup (two releases) | tt, commit 6fe234d | 157.2 | 5 |
| delay (both temperatures, two runs) | ss, commit 6fe234d | 61.1 | 2 |
| powerdown | ff, commit 6fe234d | 76.1 | 1 |
| active | tt, commit 6fe234d | 94.8 | 1 |
| offset (11 clocked reads and the glitch read) | tt | 26.1 | 150 |
| read35 | tt | 14.9 | 150 |
| column_small (two samples, halved) | tt | 8.3 | 150 |
| gain (with the headroom through the decision) | tt | 12.1 | 150 |
| hysteresis | tt, commit 9a38005 | 11.8 | 150, and 150 more for the planted fault |
| nbias (five clk cycles) | tt | 19.8 | 5 |
| core (signoff/copsa_core.toml) | tt, commit 6fe234d | 8.9 | 3 |
| budget | each corner | 20 to 25 | 5 |
| model (with the budget inside it) | each corner | 120 to 139 | 5, and 2 more at ss for its project row |
| sequencer_sim | none | a few | 1 |
| sequencer_flow | none | about 60 s of wall time on 2 threads | 1 |

The macro's benches were measured before the wake-up grew by the count of four cycles; read_pattern,
wakeup and delay now simulate 40 ns more (466 ns, 320 ns and 126 ns) and were not measured again. The
model figures are the CPU times that the model bench printed (cpu_s) in the run named in Results, and
the budget's those of its runs while it was written.

The whole `.ci/run` of the run named in Results took 1870 s on 8 cores (it prints its own time), of
which signoff reported 1276 s for the macro's rows and 579 s for its three faults, against
1535 s for commit 938794a before the margin revision. That is 70 s over the 30 minutes that CI aims
at, with about 2 minutes of CPU of the bench timings above run beside it. The small-signal column
bench adds about 150 s on 8 cores. With a largest time step of 50 ps instead of 20 ps, the gain
bench's transients through the decision took 2.7 s less a run and gave the same margins within
0.1 mV at sf and ss on three samples each, a change that is not made yet. The pytest tests take about
6 s.
