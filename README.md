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

Figures from the whole signoff run RESULTS_RUN. All are on the schematic with estimated wire
loads (no block is drawn yet), at the corners of the locked limits: tt (1.8 V, 27 C), ss (1.62 V,
-40 C), ff (1.98 V, 125 C), sf (1.62 V, -40 C) and fs (1.98 V, 125 C), with 30 fixed-seed mismatch
samples where a row asks for them.

RESULTS_TABLE

Rows and parts not met or not built yet stand in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines, which runs
the benches at every corner and holds each figure to the specification's limits. Its last line is
the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends
SIGNOFF OPEN.

## Use

On a fresh machine with ngspice, the sky130A PDK under `$PDK_ROOT` and signoff:

    make read     # the main job: 1010 and 0101 written into the column and read back at tt
    bash .ci/run  # installs what it needs, then the tests and the whole signoff run

`make read` prints the wrong reads (`errors`), the reads judged and the least q margin. `make
test` runs the pytest tests and then `signoff run signoff/copsa.toml`.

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

CPU_TABLE
