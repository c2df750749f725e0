# Copsa

Copsa is a low-offset sense-amplifier hard macro for one SRAM column, in SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C), for the on-chip SRAM of an automotive microcontroller. The
bitlines are precharged to vdd by PMOS devices. A continuous-time NMOS preamplifier with partial
positive feedback amplifies the bitline differential about eight times, a StrongARM latch decides
on the sense-enable edge, and an SR latch holds the data until the next read. An NMOS mirror with
a MOS decoupling capacitor biases the preamplifier from a 10 uA reference current, and a sequencer
written in SystemVerilog blocks the clock in power-down and holds q low until the bias and bitlines
have settled. The datasheet is doc/datasheet.md.

The preamplifier's diode-connected PMOS loads sit in parallel with a cross-coupled PMOS pair of
K = 0.75 times their W/L. The gain is then about gm_in/(gm_diode(1-K)), while the loop gain of
the cross-coupled pair stays at K squared, so it never latches. The input pair is thick-oxide
(nfet_g5v0d10v5, 40 um by 1 um), whose larger threshold leaves headroom under the low-threshold
loads at sf and -40 C. The preamplifier's outputs are held together while clk is low and released
1.2 to 2.5 ns after clk rises, by a chain of kit delay cells, so the loads' mismatch has less time
to build up while the bitline signal ramps. The latch's pairs are at L = 0.35 um, short enough to
decide a few millivolts within 1.2 ns at fs, 1.62 V, 125 C.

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
  clk, sae, pd, bias_ok --> copsa_wake --> pre_n, eq, sae_g, force, pd_bias, ready
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | macro supply, 1.62 to 1.98 V; the bitcells have their own supply |
| bl, blb | analog | bitlines of the column, precharged to vdd |
| clk | input | read clock; low precharges, high evaluates; may run during power-down |
| sae | input | sense enable; rises 3.7 ns after clk rises and falls with clk |
| pd | input | power-down, active high, asynchronous to clk |
| iref | analog input | 10 uA reference current sunk by the macro, not drawn from vdd |
| q | output | read data, held from one sense to the next; low while ready is low |
| ready | output | high once the wake-up has finished; every wordline must stay low while ready is low |

ready rises on the sixth clk falling edge after both the release of pd and bias_ok (two
synchroniser stages and a count of four), so the first read that it allows has a whole high
phase. At 100 MHz the wordline is high from 0.2 ns to
3.5 ns after clk rises.

## Results

Figures from the whole `.ci/run` of commit 4373174 in a clean clone with an empty HOME (25 December
2026, signoff 1.6c), at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff
(1.98 V, 125 C), sf (1.62 V, -40 C) and fs (1.98 V, 125 C), with 30 fixed-seed mismatch samples
where a row asks for them. Worst is the worst corner or sample against the limit. The transient
rows (read pattern, offset, read35, delay, wake-up, currents) simulate copsa_core as its Magic
extraction (capacitance only) and the kit's standard cells as their extracted layouts. The gain,
headroom and hysteresis rows probe devices, so they run on the schematic preamplifier and latch,
as the specification names the gain row.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_pattern_typical, wrong reads of 32 | 0 | 0 | tt |
| read_pattern_all_corners, wrong reads of 32 | 0 | 0 | every corner |
| offset_sigma, extracted core | 5 mV | 4.26 mV (3.78 to 4.26) | ff |
| read_35mv, wrong reads, extracted core | 0 | 0 | every sample |
| sense_delay, sae to q at 35 mV, extracted core | 1.5 ns | 1.11 ns (0.98 at 125 C) | ss, -40 C |
| preamp_gain, schematic | 5 to 15 V/V | 5.90 to 9.78 V/V | sf |
| preamp_hysteresis, schematic | 0.5 mV | 0.117 mV | ff |
| preamp_headroom, input pair Vds less Vdsat, schematic | 0.05 V | 0.061 V | sf |
| wakeup | 150 ns | 44.5 ns | ss |
| wakeup_reads_after_ready | 0 | 0 | every corner |
| wakeup_nbias_at_ready | 1% | 0.23% | fs |
| wakeup_bitlines_settled | 5 mV | 0.10 mV | tt |
| wakeup_ready_after_falling_edge | 1 | 1 | every corner |
| powerdown_current | 2 uA | 1.40 uA | ff |
| active_current | 160 uA | 155.1 uA | tt |
| active_reads | 0 | 0 | tt |
| q_no_glitch_hot_low_supply (project row) | 160 mV | 0.95 mV | fs, 1.62 V, 125 C |
| offset_sigma_stretch (gates nothing) | 3 mV | 4.26 mV, missed | ff |
| sense_delay_stretch (gates nothing) | 1 ns | 1.11 ns, missed | ss, -40 C |

The offset sigma of that run was 3.94 mV at tt, 3.81 at ss, 4.26 at ff, 3.78 at sf and 4.01 at fs,
each from 30 samples. The offset budget, the model's agreement and the sequencer's rows are not built
yet and stand open in `signoff/pending`; signoff ended SIGNOFF OPEN for the macro and SIGNOFF PASS for
the drawn core.

In the same run the planted preamplifier fault (a cross-coupled pair wider than the diode loads) failed
preamp_hysteresis with 2.5 to 21.9 mV over the 150 samples, and the planted layout fault (a cross-coupled load gate strapped to its own drain)
failed LVS of the drawn core (three load devices against four), as they must.

Other figures of the same run, at the first mismatch sample of each corner. The gain at t_sae is
reached by sae from the bitline differential ramped over the wordline window (0.2 ns to 3.5 ns
after clk rises), as in a real read, on the extracted core. The bitline capacitance is the load
that the sense path puts on each bitline with clk high, 16-cell column included, from an .ac run at
10 MHz through the fixture's 1 kOhm sources, in differential and in common mode.

| Corner | DC gain (V/V) | Gain at t_sae (V/V) | Preamplifier output at t_sae, 35 mV (mV) | Tail (uA) | Output time constant (ns) | Equaliser (kOhm) | Bitline, differential (fF) | Bitline, common mode (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.52 | 3.66 | 120 | 75.3 | 2.21 | 1.44 | 277 | 84 |
| ss | 9.33 | 3.99 | 133 | 77.5 | 1.79 | 0.96 | 329 | 91 |
| ff | 8.37 | 3.02 | 98 | 74.5 | 2.55 | 2.20 | 255 | 83 |
| sf | 7.39 | 2.60 | 88 | 72.0 | 1.66 | 0.75 | 439 | 105 |
| fs | 7.95 | 2.88 | 94 | 78.3 | 2.43 | 3.20 | 243 | 84 |

The DC gain, tail, time constant, equaliser and bitline figures come from the schematic blocks with
the drawn core's extracted wire loads; the gain at t_sae and the preamplifier output come from
read35 on the extracted core.

The input pair's gate-drain capacitance, multiplied by the preamplifier's gain, is most of the
differential figure, about ten times the column's own capacitance. A cell must discharge it, so an
array with longer bitlines or weaker cells needs the wordline window checked against it.

### Offset at 300 samples

A row gated on 30 samples is one draw, and its sigma scatters by about 13%. The design aimed at a
sigma of 4.0 mV or less at 300 samples at every corner, the budget that keeps a 30-sample draw under
5 mV with 95% confidence. `make offset300` runs 300 samples at every corner outside CI (about 60
minutes on 8 cores). On the extracted core of commit 9a38005, whose equaliser chain (one dlygate4sd3
and four dlymetal6s6s) released 0.2 to 0.8 ns later at ss, ff and fs than the present one, which
was shortened for the active current and has not had a 300-sample run:

| Corner | Sigma, 300 samples (mV) | Mean (mV) | Sigma of the ten groups of 30 (mV) | First 30, as CI draws them (mV) |
|---|---|---|---|---|
| tt | 3.76 | +0.11 | 2.85 to 4.42 | 3.17 |
| ss | 3.44 | +4.79 | 2.63 to 4.19 | 3.06 |
| ff | 4.15 | -0.27 | 3.04 to 4.83 | 3.40 |
| sf | 3.64 | +1.63 | 2.92 to 4.34 | 3.17 |
| fs | 3.90 | -0.23 | 2.83 to 4.51 | 3.15 |

The aim was met at every corner but ff, where the gain reached by t_sae is lowest, and 4.15 mV stays
unmet after the recorded attempts (the equaliser's release, the latch's size and channel length, a
standard-threshold latch input pair), listed in `signoff/pending`. The specification's 5 mV row holds
on every group of 30, the worst at ff with 4.83 mV.

The mean is the offset of the bench with no mismatch, and at ss it comes from the decision time, not
from the circuit's balance. The bench reads q 1.2 ns after sae, just before clk falls, and q holds
its last value until the latch decides, so a read of a 1 that is still deciding then counts as a 0.
At ss, -40 C a read of a few millivolts takes longer: the offset with no mismatch is +4.76 mV there,
and +0.13 mV when q is read 1 ns later (a copy of the bench run once, not kept).

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
supply and temperature ranges that the locked corners leave out, and the extracted core with its
passives skewed against the transistors (benches/passives.toml, which CI does not run). The table is
from commit 9a38005 with a clean work tree (2288 s of CPU, 935 s on 8 cores), one run at each
crossing with no mismatch, on the extracted core. That commit had the longer release chain, and the
crossings were not run again after it was shortened.

| Crossing | gain_vv | vds_margin_v | eq_kohm | tail_ua | cin_diff_ff | read35 errors | preamp_mv | gain_tsae_vv | offset_mv | q_glitch_mv | sense_delay_ns | wakeup_ns | errors_after_ready | nbias_error_pct | bitline_error_mv | ready_after_falling | ipd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1.62v_125c | 7.681 | 0.2716 | 2.316 | 78.91 | 252.8 | 0 | 84.79 | 2.429 | 1.099 | 0.456 | 0.9816 | 44.57 | 0 | 0.2279 | 0.06982 | 1 | 0.6874 |
| ff_1.98v_-40c | 10.38 | 0.4161 | 0.9021 | 75.4 | 287.3 | 0 | 174.6 | 4.894 | -0.07324 | 0.4437 | 0.4323 | 44.2 | 0 | 0.01174 | 0.08902 | 1 | not run |
| ff_1.62v_125c | 7.945 | 0.3872 | 2.094 | 74.46 | 251.3 | 0 | 96.96 | 2.789 | 0.4834 | 0.9831 | 0.6864 | 44.4 | 0 | 0.1608 | 0.07382 | 1 | 0.7772 |
| fs_1.62v_125c | 7.66 | 0.5121 | 2.986 | 78.08 | 239 | 0 | 86.4 | 2.49 | 1.714 | 1.009 | 0.8266 | 44.51 | 0 | 0.2668 | 0.09843 | 1 | 0.4979 |
| sf_1.98v_125c | 7.468 | 0.2204 | 1.847 | 76.71 | 276.1 | 0 | 105.6 | 3.008 | -0.1611 | 0.4047 | 0.5765 | 44.3 | 0 | 0.1177 | 0.05665 | 1 | 0.1158 |
| fs_1.62v_-40c | 10.63 | 0.4677 | 1.21 | 78.95 | 280.8 | 0 | 139.9 | 3.988 | 0.3369 | 0.1593 | 0.7786 | 44.43 | 0 | 0.03325 | 0.1057 | 1 | not run |
| ss_1.62v_-40c_rc_low | 8.751 | 0.2217 | 0.9504 | 79.53 | 323 | 0 | 120.9 | 3.426 | 4.761 | 0 | 1.122 | 44.51 | 0 | 0.02971 | 0.06066 | 1 | not run |
| ff_1.98v_125c_rc_high | 8.151 | 0.461 | 2.183 | 76 | 250.5 | 0 | 106.6 | 3.069 | -0.1904 | 1.148 | 0.5163 | 44.28 | 0 | 0.1442 | 0.06098 | 1 | 1.404 |

Every figure there meets its row. The offset is the one with no mismatch, and it is largest at ss,
1.62 V, -40 C with the passives low (+4.76 mV), where the latch decides slowest: the bench samples q
1.2 ns after sae, and a read of a few millivolts has not finished by then. The 35 mV reads are right
at every crossing, with a sense delay of 1.12 ns or less.

Rows and parts not met or not built yet stand in `signoff/pending`, which CI prints.

## Layout

copsa_core (precharge, preamplifier and latch) is drawn by `layout/copsa_core.py`, a klayout.db
script that draws each device from its layers, since the kit's PCells can't be loaded here, and
writes build/gds/copsa_core.gds (`make gds`). It measures 20.86 by 75.02 um (1565 um2). From the top:
the precharge, the latch's reset and PMOS pairs in one n-well, the latch's four NMOS rows, tail and
input rows,
the preamplifier's loads, its input pair and equaliser in the thick-oxide region, and its tail, each
in its own guard ring. The layout is mirror-symmetric about the vertical axis, with bl, outp, xp and op_n on one
side and their partners on the other, on met3 trunks.

![copsa_core layout](doc/copsa_core_layout.png)

| Group | Arrangement |
|---|---|
| preamplifier input pair | eight fingers of 5 um a side in two rows, ABBA over BAAB, grounded dummies at both ends |
| diode loads and cross-coupled pair | one array of 14 unit fingers of 2.8 by 0.7 um over two rows, common centroid for each pair, dummies tied to vdd |
| latch input pair | four fingers a side, mirrored about the axis |
| latch regeneration pairs | mirrored about the axis; the NMOS in four rows of one finger a side, with the order of the two cross-coupled gate buses swapped in the middle two rows, and the PMOS in one row of two fingers a side |

The extraction puts 18.6 fF of wiring on outp and outn, 14.5 and 14.6 fF on op_n and on_n, 8.5 fF on
xp and xn, and 19.7 and 19.6 fF on bl and blb, 178 fF in all. The cross-coupled gate buses of the
latch must cross the other side's fingers, and in one order only they coupled enough more to one
output to give -2.4 mV of offset at ff, 125 C, so the four rows swap them in the middle (note on the
systematic offset from the latch's wiring). signoff/copsa_core.toml judges the drawn core: DRC in
KLayout's deck and in Magic's full rules, LVS, extraction, and the row core_gain_tsae, the gain
reached by t_sae on the extracted core alone from benches/core.sp. Its planted fault, a cross-coupled
load gate strapped to its own drain in a patch of the layout script, must fail LVS.

In the whole CI run of commit 4373174 the core's own configuration ended SIGNOFF PASS: DRC clean in
both decks, LVS with 22 devices and 10 ports matching, 178 fF of extracted wiring, core_gain_tsae of
3.11 V/V at ff (at least 3), and its layout fault caught.

`layout/plot_core.py` generated doc/copsa_core_layout.png from the GDS (`make plot`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines, which runs
the benches at every corner and holds each figure to the specification's limits. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends
SIGNOFF OPEN. signoff/copsa.toml holds the specification's rows for the macro and
signoff/copsa_core.toml the drawn core's DRC, LVS, extraction and own row; `make test` runs both.

## Use

On a fresh machine with ngspice, Magic, netgen, the sky130A PDK under `$PDK_ROOT`, signoff, Python 3
with numpy, pytest and klayout, and make:

    make read        # the main job: 1010 and 0101 written into the column and read back at tt
    make test        # the pytest tests, the open items of signoff/pending, then both signoff runs
    make gds         # build/gds/copsa_core.gds from layout/copsa_core.py
    make plot        # doc/copsa_core_layout.png from the GDS
    make offset300   # outside CI: 300 offset samples at every corner, about 70 minutes on 8 cores
    make crossings   # outside CI: the crossings table in build/crossings/table.md

`make read` prints the wrong reads (`errors`), the reads judged (`reads`) and the least margin of
q from half the supply. `make test` is the test command that CI runs: `.ci/run` installs what it
uses (make from Debian, pytest, numpy and klayout from PyPI) and then calls it.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the macro's blocks, one hand-written SPICE subcircuit a file |
| `layout/` | the klayout.db script that draws copsa_core, and the script that plots it |
| `column/` | bench equipment: the 6T bitcell, the 16-cell column with wordline drivers gated by ready, the write driver |
| `benches/` | plain ngspice decks, one a row, and their fixtures |
| `copsa/` | waveform measurements run after a deck (read errors, wake-up), and the crossings runner |
| `tests/` | pytest tests, planted faults under `tests/faults/` |
| `signoff/` | the signoff configurations of the macro and of the drawn core, the locked limits and the pending list |
| `doc/` | design review table, notes on design failures, the layout plot |

## Run time

CPU time of one `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` of each bench, measured with
`/usr/bin/time` (user and system) on the work tree of commit 6fe234d, and for gain and hysteresis on
the work tree of commit 9a38005 before its fixture took the core's wire loads, one ngspice thread a
run as signoff sets it. It includes signoff's own start-up, a
second or two, the extraction of the core and of the kit cells, and the wake-up bench's waveform
post-processing. The last column is the number of such runs in a whole signoff run. Simulating the
core and the kit cells extracted made the macro's benches two to four times slower than on commit
3827cce, with the kit cells' schematics.

| Bench | Corner measured | CPU a run (s) | Runs in a whole run |
|---|---|---|---|
| read_pattern | tt | 191.1 | 5 |
| wakeup (two releases) | tt | 157.2 | 5 |
| delay (both temperatures, two runs) | ss | 61.1 | 2 |
| powerdown | ff | 76.1 | 1 |
| active | tt | 94.8 | 1 |
| offset (11 clocked reads and the glitch read) | tt | 23.7 | 150 |
| read35 | tt | 14.3 | 150 |
| gain | tt | 6.4 | 150 |
| hysteresis | tt | 11.8 | 150, and 150 more for the planted fault |
| core (signoff/copsa_core.toml) | tt | 8.9 | 3 |

The whole `.ci/run` of commit 4373174 in a clean clone, with an empty HOME, took 872 s on 8 cores
(it prints its own time), of which signoff reported 723 s for the macro's rows and 138 s for its
fault. The pytest tests take about 5 s.
