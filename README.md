# Copsa

Copsa is a low-offset sense-amplifier hard macro for one SRAM column, in SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C), for the on-chip SRAM of an automotive microcontroller. The
bitlines are precharged to vdd by PMOS devices. A continuous-time NMOS preamplifier with partial
positive feedback amplifies the bitline differential about eight times, a StrongARM latch decides
on the sense-enable edge, and an SR latch holds the data until the next read. An NMOS mirror with
a MOS decoupling capacitor biases the preamplifier from a 10 uA reference current, and a small
sequencer blocks the clock in power-down and holds q low until the bias and bitlines have settled.

The preamplifier's diode-connected PMOS loads sit in parallel with a cross-coupled PMOS pair of
K = 0.75 times their W/L. The gain is then about gm_in/(gm_diode(1-K)), while the loop gain of
the cross-coupled pair stays at K squared, so it never latches. The input pair is thick-oxide
(nfet_g5v0d10v5, 40 um by 1 um), whose larger threshold leaves headroom under the low-threshold
loads at sf and -40 C.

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

ready rises on the second clk falling edge after both the release of pd and bias_ok, so the
first read that it allows has a whole high phase. At 100 MHz the wordline is high from 0.2 ns to
3.5 ns after clk rises.

## Results

Figures from the whole `signoff run signoff/copsa.toml` of commit 3827cce (25 December 2026,
signoff 1.6c). All are on the schematic with estimated wire loads, because no block is drawn yet,
at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C),
sf (1.62 V, -40 C) and fs (1.98 V, 125 C), with 30 fixed-seed mismatch samples where a row asks
for them. Worst is the worst corner or sample against the limit.

| Row | Limit | Worst | Where |
|---|---|---|---|
| read_pattern_typical, wrong reads of 32 | 0 | 0 | tt |
| read_pattern_all_corners, wrong reads of 32 | 0 | 0 | every corner |
| offset_sigma | 5 mV | 4.43 mV (3.78 to 4.43) | ff |
| read_35mv, wrong reads | 0 | 0, least preamplifier output at t_sae 103 mV | every sample (103 mV at fs) |
| sense_delay, sae to q at 35 mV | 1.5 ns | 0.99 ns (0.93 at 125 C) | ss, -40 C |
| preamp_gain | 5 to 15 V/V | 6.23 to 9.81 V/V | sf |
| preamp_hysteresis | 0.5 mV | 0.100 mV | ff |
| wakeup | 150 ns | 44.5 ns | ss |
| powerdown_current | 2 uA | 0.58 uA | ff |
| active_current | 160 uA | 131 uA | tt |
| offset_sigma_stretch (gates nothing) | 3 mV | 4.43 mV, missed | ff |
| sense_delay_stretch (gates nothing) | 1 ns | 0.99 ns | ss, -40 C |
| wakeup_reads_after_ready | 0 | 0 | every corner |
| wakeup_nbias_at_ready | 1% | 0.28% | fs |
| wakeup_bitlines_settled | 5 mV | 0.18 mV | fs |
| wakeup_ready_after_falling_edge | 1 | 1 | every corner |
| preamp_headroom, input pair Vds less Vdsat | 0.05 V | 0.076 V | sf |
| active_reads | 0 | 0 | tt |

The planted fault (a cross-coupled pair wider than the diode loads) failed preamp_hysteresis in
the same run, with 3.3 to 20.9 mV over the 150 samples, as it must. The offset budget, the
model's agreement and the sequencer's rows are not built yet.

Other figures of the same run, at the first mismatch sample of each corner:

| Corner | DC gain (V/V) | Gain at t_sae (V/V) | Tail (uA) | Output time constant (ns) | Equaliser (kOhm) |
|---|---|---|---|---|---|
| tt | 9.14 | 4.93 | 81.0 | 1.70 | 1.41 |
| ss | 8.80 | 5.22 | 84.2 | 1.37 | 0.94 |
| ff | 8.18 | 4.02 | 79.4 | 2.01 | 2.16 |
| sf | 6.64 | 3.98 | 78.5 | 1.24 | 0.73 |
| fs | 7.85 | 3.94 | 83.3 | 1.95 | 3.10 |

The gain at t_sae is reached by t_sae from the bitline differential ramped over the wordline
window (0.2 ns to 3.5 ns after clk rises), as in a real read.

Rows and parts not met or not built yet stand in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines, which runs
the benches at every corner and holds each figure to the specification's limits. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends
SIGNOFF OPEN.

## Use

On a fresh machine with ngspice, the sky130A PDK under `$PDK_ROOT`, signoff, Python 3 with numpy
and pytest, and make:

    make read     # the main job: 1010 and 0101 written into the column and read back at tt
    make test     # the pytest tests, the open items of signoff/pending, then the whole signoff run

`make read` prints the wrong reads (`errors`), the reads judged (`reads`) and the least margin of
q from half the supply. `make test` is the test command that CI runs: `.ci/run` installs what it
uses (make from Debian, pytest and numpy from PyPI) and then calls it.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | the macro's blocks, one hand-written SPICE subcircuit a file |
| `column/` | bench equipment: the 6T bitcell, the 16-cell column with wordline drivers gated by ready, the write driver |
| `benches/` | plain ngspice decks, one a row, and their fixtures |
| `copsa/` | waveform measurements run after a deck (read errors, wake-up) |
| `tests/` | pytest tests, planted faults under `tests/faults/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review table and notes on design failures |

## Run time

CPU time of one run of each bench, measured with `/usr/bin/time` around `signoff sim
signoff/copsa.toml BENCH --corner C --samples 0 -j 1` on commit 3827cce, one ngspice thread a run
as signoff sets it. It includes signoff's own start-up, a second or two, and the wake-up bench's
waveform post-processing. The last column is the number of such runs in a whole signoff run.

| Bench | Corner measured | CPU a run (s) | Runs in a whole run |
|---|---|---|---|
| read_pattern | tt | 52.6 | 5 |
| wakeup (two releases) | tt | 61.6 | 5 |
| delay (both temperatures, two runs) | ss | 19.5 | 2 |
| powerdown | ff | 31.4 | 1 |
| active | tt | 31.8 | 1 |
| offset (11 clocked reads) | tt | 8.1 | 150 |
| read35 | tt | 3.2 | 150 |
| gain | tt | 3.0 | 150 |
| hysteresis | tt | 4.9 | 150, and 150 more for the planted fault |

In the whole signoff run of commit 3827cce on 8 cores, signoff reported 452 s for the rows and
110 s for the planted fault; its CPU time was not measured. The whole `.ci/run` on a clean clone
of commit 486feaa, with an empty HOME, took 460 s on 8 cores (it prints its own time), of which
signoff reported 361 s for the rows and 96 s for the fault. The pytest tests take about 2 s.
