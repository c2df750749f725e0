# Copsa design notes

The blocks around the sense path, the column benches and the crossings in more detail than the
README, which gives the design, its ports and its results.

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
evaluate's fall, with a low-threshold detector: it falls with clk and rises again 1.8 (ff) to 2.5 ns (ss)
later, and switches the preamplifier's tail. In power-down nbias is clamped to vss, and three
minimum nmos on pd_bias hold the nodes that would otherwise float, with eq and tail_en high.

| Pin | Direction | Function |
|---|---|---|
| evaluate | input | high while clk is high and pd is low |
| nbias | analog input | the preamplifier's bias, mirrored into both ramps |
| pd_bias | input | power-down, high |
| eq | output | equaliser on while high; falls t_release after evaluate rises |
| tail_en | output | tail on while high; low from evaluate's fall until the tail ramp trips |

The release and the window at each corner are in the README's Results. The least window over every
sample of the run is 1.86 ns, at ss, against the stated 1.6 ns (row release_window). The gain at
t_sae at ff and fs is set by the preamplifier's time constant there, not by the release: an ideal
release at 0.5 ns gave 3.06 at ff and 2.92 at fs on read35 without the tail switch. The earlier
release raises the offset at ff and sf against the kit chain on the same draw (note on the offset
margin).

## Gated tail

The preamplifier's tail runs only while a read needs it. tail_en from copsa_release falls with clk,
after the latch has decided, and rises again 1.8 (ff) to 2.5 ns (ss) later, so the outputs and their common mode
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

In the whole .ci/run of commit dd768b1 the core's own configuration passed DRC in both decks, LVS and the
extraction, and caught its layout fault. core_gain_tsae gave 2.92 V/V at ff against at least 3,
since sae moved to the earliest edge of its window (3.11 at 3.7 ns on commit 4373174), and it stands
in `signoff/pending`.

`layout/plot_core.py` generated doc/copsa_core_layout.png from the GDS (`make plot`).

## Column benches

Two benches read cells of the 16-cell test column on floating bitlines, from one fixture
(benches/fixtures/column_small.spice) and one measurement (`python3 -m copsa.measure column`), and
differ only in their read wordlines. Both print the wrong reads (errors), the lesser bitline
differential of the two reads at the release (dv_release_mv) and at sense enable (dv_mv), the lesser
preamplifier output there (preamp_mv), and the input pair's least Vds less Vdsat from sae_g's rise
until a latch output crosses half the supply (vds_margin_decision_v). The extraction renumbers the
core's devices, so vdsat comes from a replica of one drawn input finger (5 um by 1 um) driven at the
extracted core's gate, drain and tail voltages through unity-gain bench sources, held at its value
when sae_g rises.

### column_small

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

Over the 30 samples of each corner in the whole .ci/run of commit dd768b1 every read was right, and the lesser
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

### column_ramp

column_ramp holds each read wordline on from 0.2 ns after clk rises until 0.2 ns before sae's
earliest edge, from a bench source through 200 ohm at a level set at each corner without mismatch
for about 35 mV at sense enable (benches/column_ramp), so that the signal ramps in as a weak cell's
does and an offset of about the signal can make a read wrong (note on the offset source against the
column's reads: a source of 60 mV against the read at sf turns both reads wrong). Its rows are
column_ramp_reads and column_ramp_headroom_decision.

| Corner | Wordline level (V) |
|---|---|
| tt | 0.727 |
| ss | 0.867 |
| ff | 0.584 |
| sf | 0.689 |
| fs | 0.772 |

These levels lie near the access device's threshold, so the cell's current follows its own threshold
mismatch and the signal at sense enable spreads from about 1 to 44 mV over 30 samples at sf (note on
the column signal spread with a level wordline). A read whose cell develops less than the sense
path's offset is wrong, so column_ramp_reads stands in `signoff/pending`, as does its headroom row
at sf.

### Restore current

The active bench also prints restore_ua, the current that the column's cells draw from the bitlines,
which the precharge puts back from vdd, averaged over the same window as the supply current. It is
about 21.5 uA at tt, from the test cell's full swing of the bitline in every read.

## Crossings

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

## Run time

The benches set their sources with `alter` rather than `alterparam` and `reset`, which loaded the
kit's models again for every read (about 0.45 s each). The offset bisection starts from a 6.4 mV
bracket about the preamplifier's own threshold, read from its output at sae for 0 and 10 mV, and falls
back to plus and minus 30 mV when the threshold lies outside it. The hysteresis sweep is slow only
near the trip points that a fast sweep finds. The planted preamplifier fault runs on the nominal draw
(preamp_no_latch) rather than on thirty samples. CPU a sample, by `/usr/bin/time` on `signoff sim
signoff/copsa.toml BENCH --corner C --samples 10 -j 1` on the same seeds before and after those
changes, the figures agreeing within each bench's resolution:

| Bench | Corners measured | Before (s a sample) | Now (s a sample) | Runs in a whole run |
|---|---|---|---|---|
| offset (with the glitch read) | ff, fs | 16.4, 16.0 | 12.4, 11.5 | 150 |
| read35 | fs, ss | 5.2, 5.5 | 4.8, 5.3 | 150 |
| gain | sf, ss | 4.6, 4.5 | 3.5, 3.3 | 150 |
| hysteresis | ff, sf | 7.0, 7.5 | 3.5, 4.3 | 150, and 5 for the planted fault |
| column_small, column_ramp | tt | 5.5 | 5.6 | 150 each |
| read_pattern (whole run) | tt, ss | 189, 183 | 129, 129 | 5 |
| wakeup (whole run) | tt, ss | 219, 211 | 164, 153 | 5 |
| model (corner and both temperatures) | ff, ss | 384, 374 | 329, 310 | 5 corners, 2 more at ss |
