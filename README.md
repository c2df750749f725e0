# Copsa

Copsa is a low-offset sense-amplifier hard macro for one SRAM column, in SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C), for the on-chip SRAM of an automotive microcontroller. The
bitlines are precharged to vdd by PMOS devices. A continuous-time NMOS preamplifier with partial
positive feedback amplifies the bitline differential about eight times, a StrongARM latch decides
on the sense-enable edge, and an SR latch holds the data until the next read. An NMOS mirror with
a MOS decoupling capacitor biases the preamplifier from a 10 uA reference current, and a sequencer
written in SystemVerilog blocks the clock in power-down and holds q low until the bias and bitlines
have settled. The offset has no trim.

The preamplifier's diode-connected PMOS loads sit in parallel with a cross-coupled PMOS pair of
K = 0.75 times their W/L. The gain is then about gm_in/(gm_diode(1-K)), while the loop gain of the
cross-coupled pair stays at K squared, so it never latches. The input pair is thick-oxide
(nfet_g5v0d10v5, 40 um by 1 um), whose larger threshold leaves headroom under the low-threshold loads
at sf and -40 C. The outputs are held together while clk is low and released 0.9 to 1.5 ns after clk
rises by copsa_release, from a ramp on a current mirrored from nbias. The tail is switched off by
tail_en from clk's fall until 1.8 to 2.5 ns later, in its source, with an NMOS on nbias that returns the
charge of the tail's gate. The latch's pairs are at L = 0.35 um. Block details are in doc/design.md.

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
| pd | input | power-down, active high, asynchronous to clk; the sequencer's only reset, so high while vdd ramps up and until iref is present; while it is high the bitlines float or are held at vdd |
| iref | analog input | 10 uA reference current sunk by the macro, not drawn from vdd; the figures hold at 10 uA, other values are not characterised, and ready does not rise while iref is under bias_ok's trip, up to 7.2 uA |
| q | output | read data, valid from 1.5 ns after clk falls until sae next rises; low while ready is low; 1 when blb is pulled below bl |
| ready | output | high once the wake-up has finished; every wordline must stay low while ready is low |

| Timing at 100 MHz | Min | Unit |
|---|---|---|
| clk high time | 4.6 | ns |
| clk low time | 4.5 | ns |
| sae rise after clk rise | 3.4 (max 4.0) | ns |
| wordline low before sae rises | 0.2 | ns |

The least clk times come from reads of plus and minus 10 and 35 mV at ss and sf with sae at its
latest edge (row clock_width_reads); at a 4.5 ns high time a 10 mV read of a 1 at ss is wrong. A read
that the latch has not decided when sae falls leaves q at its last value. ready rises on the sixth clk
falling edge after both the release of pd and bias_ok (two synchroniser stages and a count of four),
so the first read that it allows has a whole high phase. bias_ok rises asynchronously to clk, so
another phase of pd than the wakeup row's can add up to one clk period, as can a slower clk.

## Results

Figures from the whole `.ci/run` of commit dd768b1 in a clean clone with an empty HOME (26 December
2026, signoff 1.6c), at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff
(1.98 V, 125 C), sf (1.62 V, -40 C) and fs (1.98 V, 125 C), with 30 fixed-seed mismatch samples
where a row asks for them. Worst is the worst corner or sample against the limit. The transient
rows (read pattern, offset, read35, delay, column_small, column_ramp, clock, nbias, wake-up,
currents, the model's transistor side) simulate copsa_core as its Magic extraction (capacitance
only) and the kit's standard cells, the sequencer's included, as their extracted layouts;
copsa_release, copsa_bias and copsa_srlatch run from their schematics with estimated wire loads. The
gain, headroom and hysteresis rows probe devices, so they run on the schematic preamplifier and
latch with the core's extracted wire loads, as the specification names the gain row. The budget is
an expression at the schematic operating point, and the model's rows come from the model fitted on
the extracted core.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_pattern_typical, read_pattern_all_corners, wrong reads of 32 | 0 | 0 | every corner |
| offset_sigma, extracted core | 5 mV | 4.63 mV (3.85 to 4.63) | ff |
| read_35mv, wrong reads, extracted core | 0 | 0 | every sample |
| sense_delay, sae to q at 35 mV, extracted core | 1.5 ns | 1.16 ns (1.03 at 125 C) | ss, -40 C |
| preamp_gain, schematic | 5 to 15 V/V | 6.47 to 10.42 V/V | sf, ss |
| preamp_hysteresis, schematic | 0.5 mV | 0.125 mV | ff |
| wakeup, 100 MHz, pd released 0.3 ns before or after a clk rise | 150 ns | 84.7 ns | ss |
| powerdown_current, clk running, bitlines floating | 2 uA | 1.43 uA | ff |
| active_current | 160 uA | 149.3 uA | tt |
| offset_budget, matched-pair expression | 5 mV | 3.46 mV (3.24 to 3.46) | ff |
| model_delay_agreement, model against the extracted core | 15% | 8.38% (2.58 to 8.38) | ff |
| sequencer_bench, sequencer_reset, sequencer_route | 0 | 0 | Icarus, stock flow |
| sequencer setup and hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.050 ns (setup, slow) | ss, 1.60 V, -40 C |
| offset_sigma_stretch, sense_delay_stretch (gate nothing) | 3 mV, 1 ns | 4.63 mV, 1.16 ns, missed | ff; ss, -40 C |

The project's own rows:

| Row | Limit | Worst | Where |
|---|---|---|---|
| preamp_headroom, input pair Vds less Vdsat | 0.05 V | 0.069 V | sf |
| preamp_headroom_decision, the same while the latch decides | 0.05 V | 0.025 V, missed (29 of 150) | sf |
| preamp_no_latch, hysteresis on the nominal draw | 0.5 mV | 0.117 mV | ff |
| wakeup_reads_after_ready, wakeup_ready_after_falling_edge | 0, 1 | 0, 1 | every corner |
| wakeup_nbias_at_ready, wakeup_bitlines_settled | 1%, 5 mV | 0.42% (ff), 0.11 mV (fs) | |
| active_reads, active_current_aim | 0, 145 uA | 0, 149.3 uA, missed | tt |
| nbias_gated_tail, release_steady, fifth cycle against static | 1% | 0.24%, 0.49% | fs, ss |
| release_window, release to sae's earliest edge | 1.6 ns | 1.86 ns | ss |
| gain_tsae_every_corner, extracted core | 3 V/V | 2.69 V/V, missed (56 of 150) | fs |
| core_gain_tsae, the drawn core alone | 3 V/V | 2.92 V/V, missed | ff |
| column_small_reads, column_small_signal | 0, 30 to 60 mV | 0, 32.4 to 50.6 mV | every sample |
| column_ramp_reads | 0 | 1, missed (sample 3 at every corner, 2.5 to 3.4 mV at sae) | every corner |
| column_ramp_headroom_decision | 0.05 V | 0.0077 V, missed (30 of 30) | sf |
| clock_width_reads at 4.6 ns high and 4.5 ns low | 0 | 0 | ss, sf |
| q_no_glitch_hot_low_supply | 160 mV | 0.82 mV | fs, 1.62 V, 125 C |
| model_sense_delay_35mv, sae_g to q, model | 1.5 ns | 0.885 ns (0.770 at 125 C) | ss, -40 C |

signoff ended SIGNOFF OPEN for the macro and for the drawn core: every row of the specification is
met, and the project rows marked missed stand in `signoff/pending` with their reasons. DRC in both
decks, LVS and the extraction of the drawn core pass. Each planted fault was caught: the
cross-coupled pair wider than the diode loads failed preamp_no_latch with 4.4 to 17.5 mV, the
sequencer that ends its count one edge early failed sequencer_bench with 12 checks, the output
latch's statb pull-up drawn ten times too long failed model_sense_delay_35mv with 2.09 ns at ss,
-40 C, and the cross-coupled load gate strapped to its own drain in the layout failed LVS.

| Corner | Offset sigma (mV) | DC gain (V/V) | Gain at sae (V/V) | Release (ns) | Window (ns) | Output C (fF) | gm_in/C (per ns) | Time constant (ns) | Bitline, differential (fF) | Bitline, common mode (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.22 | 8.5 to 10.3 | 3.59 to 3.93 | 1.05 to 1.17 | 2.23 to 2.35 | 117 to 131 | 3.85 to 4.19 | 2.01 to 2.47 | 242 to 289 | 84 |
| ss | 3.85 | 8.1 to 10.4 | 3.91 to 4.33 | 1.37 to 1.54 | 1.86 to 2.03 | 118 to 139 | 4.50 to 4.93 | 1.59 to 2.06 | 296 to 342 | 89 to 94 |
| ff | 4.63 | 7.6 to 8.8 | 2.81 to 3.01 | 0.94 to 1.02 | 2.38 to 2.47 | 123 to 132 | 2.94 to 3.16 | 2.33 to 2.77 | 228 to 259 | 83 |
| sf | 4.19 | 6.5 to 8.3 | 3.26 to 3.56 | 1.32 to 1.49 | 1.91 to 2.08 | 128 to 163 | 3.66 to 4.13 | 1.46 to 1.90 | 379 to 466 | 104 to 106 |
| fs | 4.47 | 7.2 to 8.2 | 2.69 to 2.87 | 0.91 to 0.99 | 2.41 to 2.49 | 128 to 133 | 2.94 to 3.14 | 2.22 to 2.61 | 220 to 244 | 84 |

Ranges are over the 30 samples of the same run. The gain at sae comes from a 10 mV differential
ramped until 0.2 ns before sae's earliest edge, on the extracted core; the release is eq through half
the supply after clk, and the window runs from there to sae's earliest edge. Output C, gm_in/C, the
time constant and the bitline loads (ac at 10 MHz through 1 kOhm, column included) come from the gain
bench on the schematic blocks with the core's extracted wire loads. At ff and fs the time constant is
longer than the window, so the gain at sae misses 3 there. doc/design.md describes the column
benches and the crossings.

## Offset

A 30-sample sigma scatters by about 13%, so the design aims at 4.0 mV or less at 300 samples at every
corner (`make offset300`, outside CI, about 4,000 to 4,700 s of CPU a corner):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| sigma of 300 samples (mV) | 3.95 | 3.57 | 4.36, missed | 3.88 | 4.22, missed |
| groups of 30 (mV) | 2.89 to 4.83 | 2.61 to 4.35 | 3.18 to 5.45 | 2.79 to 4.75 | 3.08 to 5.30 |

ff ran on the work tree of commit b3794a9 (the same design), the others on that of commit 5bd268f.
Two groups of 30 in ten exceed 5 mV at ff and at fs, where the gain at sae is least, and the aim stands
in `signoff/pending` there.

The `budget` bench (row offset_budget) evaluates the matched-pair expression of "CMOS voltage
amplifiers", section 3.1.4, at each corner's operating point, with the kit's own matching
constants, the loads referred by gm_load/gm_in and the latch's offset over the gain that the
preamplifier reaches by sae's earliest edge. It lies 0.6 to 1.2 mV under the simulated sigma. `make
clocked` (outside CI) measures each pair's clocked sensitivity instead, a 10 mV threshold step
bisected on the sense path, and its total matches the simulated sigma within 0.2 mV:

| Corner | Expression (mV) | Clocked total, `make clocked` (mV) | Offset sigma, 30 samples (mV) |
|---|---|---|---|
| tt | 3.26 | 4.11 | 4.22 |
| ss | 3.24 | 3.79 | 3.85 |
| ff | 3.46 | 4.45 | 4.63 |
| sf | 3.38 | 4.13 | 4.19 |
| fs | 3.38 | 4.33 | 4.47 |

The clocked totals are from `make clocked` on the work tree of commit 3a2b713, whose cells and budget
are those of the release. The input pair refers with 1.25 to 1.53 V per V and the loads with 1.2 to
1.3 times gm/gm_in, because their mismatch acts as a step from the equaliser's release while the
bitline signal only ramps in (doc/budget.rst).

## Sense-path model

model/copsa_sense_model.sv (doc/model.rst) models copsa_core with its output latch: an offset with a
mean and a sigma, a first-order preamplifier released by eq, and a latch delay of t0 + tau_l ln(V1/|v|).
The `model` bench fits it at each corner on the extracted core, compares its sense delay with the
transistors' at 2 to 200 mV (model_delay_agreement) and prints the read-error probability, with no
noise estimate yet.

## Layout

copsa_core (precharge, preamplifier and latch) is drawn by `layout/copsa_core.py`, a klayout.db
script that draws each device from its layers, and written to build/gds/copsa_core.gds (`make gds`).
It measures 20.86 by 80.25 um (1674 um2), mirror-symmetric about its vertical axis, with a
common-centroid input pair (ABBA over BAAB) and one matched array for the diode loads and the
cross-coupled pair. signoff/copsa_core.toml judges its DRC in KLayout's deck and Magic's full rules,
its LVS, its extraction, the row core_gain_tsae and its planted fault (a load gate strapped to its
drain, which LVS must catch). The bias, the output latch, copsa_release and the sequencer are not
drawn yet.

![copsa_core layout](doc/copsa_core_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines, which runs the
benches at every corner and holds each figure to the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. A row of `signoff/pending` keyed by a check of a
configuration (copsa:spec:ROW) turns that row's miss into SIGNOFF OPEN, which is not signed off. The
rows under the project's own keys, with no colon, are printed by `make test`; signoff does not read
them. signoff/copsa.toml holds the macro's rows and signoff/copsa_core.toml the drawn core's checks.
signoff's table gives every row of the macro as on the schematic, also those that simulate the
core's extraction (a tool row of pending); Results say which rows those are.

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
    make clocked     # outside CI: clocked offset sensitivities at every corner, about 110 s of CPU each
    make latch300    # outside CI: 300 samples of the latch alone at ff, about 11 minutes on one core
    make crossings   # outside CI: the crossings table in build/crossings/table.md
    make datasheet RUN="..."   # doc/datasheet.md and its plots from the whole run in build/signoff/copsa

`make test` is the test command that CI runs: `.ci/run` installs what it uses (make from Debian,
pytest, numpy and klayout from PyPI), checks that every tool is there, and then calls it. The
datasheet's plots need matplotlib from PyPI, which CI does not install. doc/datasheet.md is
generated by copsa/datasheet.py from doc/datasheet.in.md and the figures of the run named in Results.

## Run time

The whole `.ci/run` of commit 1c11074 in a clean clone with an empty HOME took 1418 s on 8 cores
(its own count) and 9891 s of CPU (user 9629 s, system 262 s by `/usr/bin/time`, 23 min 40 s of wall
time with the installs); signoff reported 1285 s for the macro's rows and 114 s for its three faults.
On 2 cores that CPU would take about 82 minutes. doc/design.md gives each bench's CPU a sample.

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
| `copsa/` | waveform measurements run after a deck, the budget, clocked, model and sequencer command benches, the sequencer's netlist writer, the crossings runner and the datasheet generator |
| `tests/` | pytest tests, planted faults under `tests/faults/` |
| `signoff/` | the signoff configurations of the macro and of the drawn core, the locked limits and the pending list |
| `doc/` | design notes, the datasheet and its plots, the design review table, notes on design failures, the budget and the model, the layout plot |
