# Copsa sense amplifier, SKY130, 1.8 V

Copsa is a low-offset sense-amplifier hard macro for one SRAM column. It reads the differential
that a selected 6T cell develops on a pair of bitlines precharged to vdd, and holds the result on q
until the next read. It has no offset trim. A power-down pin cuts the bias and blocks the clock, and
a wake-up sequencer holds sense enable off and q low until the bias and the bitlines have settled.

The bitlines are precharged and equalised by PMOS devices while clk is low. A continuous-time
preamplifier with partial positive feedback amplifies the bitline differential while the wordline
is high. Its input pair is a thick-oxide NMOS pair, and its load is a pair of diode-connected PMOS
devices in parallel with a cross-coupled PMOS pair of K = 0.75 times their W/L, so the gain is about
gm_in/(gm_diode(1 - K)) and the cross-coupled pair's loop gain stays at K squared. A StrongARM latch
decides on the rise of sense enable, and an SR latch holds its decision. An NMOS mirror with a MOS
decoupling capacitor biases the preamplifier from a 10 uA reference current.

## Block diagram

```
 vdd                                                   vdd
  |                                                     |
  bl ---+--[precharge and equaliser]--+--- blb      copsa_bias <--- iref
        |          (pre_n)            |                 | nbias, bias_ok
        +------> copsa_preamp <-------+ <---------------+
                  | outp  outn    (output equaliser while eq is high)
                  v       v
                 copsa_latch (StrongARM) <--- sae_g
                  | op_n  on_n
                  v       v
                 copsa_srlatch ---> q            (force holds q low)
  clk, sae, pd, bias_ok --> copsa_wake --> pre_n, evaluate, sae_g, force, pd_bias, ready
  evaluate, nbias, pd_bias --> copsa_release --> eq, tail_en (to copsa_preamp)
```

| Block | Contents |
|---|---|
| copsa_precharge | two PMOS precharge devices and a PMOS equaliser on pre_n |
| copsa_preamp | thick-oxide NMOS input pair (40 um by 1 um), low-threshold PMOS diode loads and cross-coupled pair, NMOS tail with a switch on tail_en in its source, native NMOS output equaliser |
| copsa_latch | StrongARM latch with a low-threshold input pair, L = 0.35 um throughout |
| copsa_srlatch | set-reset latch whose set and reset exclude each other, with a force input that holds q low |
| copsa_bias | NMOS mirror from iref, MOS decoupling capacitor, power-down switches and the bias_ok detector |
| copsa_release | ramps on currents mirrored from nbias that release the output equaliser 0.9 to 1.5 ns after clk rises and turn the tail off from clk's fall until 1.8 to 2.5 ns later |
| copsa_wake | synthesised SystemVerilog sequencer on kit standard cells (clock block, release synchroniser, count, sense-enable gate, precharge driver) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | macro supply, 1.62 to 1.98 V |
| bl, blb | analog | bitlines of the column, precharged to vdd while clk is low |
| clk | input | read clock; low precharges, high evaluates; may keep running in power-down |
| sae | input | sense enable; rises 3.4 to 4.0 ns after clk rises (3.7 ns nominal) and falls with clk |
| pd | input | power-down, active high, asynchronous to clk; the sequencer's only reset, so it must be high while vdd ramps up and until iref is present |
| iref | analog input | 10 uA reference current sunk by the macro; see the operating conditions |
| q | output | read data, valid from 1.5 ns after clk falls until sae next rises; low while ready is low |
| ready | output | high once the wake-up sequence has finished; every wordline must stay low while ready is low |

q is 1 when blb is pulled below bl.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| reference current iref | | 10 | | uA |
| clk frequency | | 100 | 100 | MHz |
| clk high time | 4.6 | | | ns |
| clk low time | 4.5 | | | ns |
| sae rise after clk rise (t_sae) | 3.4 | 3.7 | 4.0 | ns |
| wordline window after clk rise | 0.2 | | t_sae - 0.2 | ns |
| load on q | | one flip-flop input and 10 fF | | |

Every figure of this datasheet is at iref = 10 uA; other values of iref are not characterised.
bias_ok trips at 1.8 to 7.2 uA over the fourteen combinations of supply, temperature and process
that were run, and while iref is under its trip ready never rises.

## Read timing

```
               0                1.0 to 1.5        3.4 to 4.0      5.0 ns
                 0.2                                            6.5
clk       _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________
pre_n     _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________   precharge while low
eq        ~~~~~~~~~~~~~~~~~~~~\_________________________________/~~~~~~~~~~~~~~~   released by copsa_release
wordline  _______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________________________   low 0.2 ns before sae
sae       __________________________________________/~~~~~~~~~~~\______________
bl - blb  -------.................................===============---------------   ramps while the wordline is high
q         ===================================================XXXXXX#############   valid 1.5 ns after clk falls
```

The precharge and the output equaliser act while clk is low. The differential that the cell
develops ramps over the wordline window, and the latch decides on the rise of sae_g (sae gated by
ready), 3.4 to 4.0 ns after clk rises. q is valid from 1.5 ns after clk falls until sae next rises. A
read that the latch has not decided when sae falls with clk leaves q at its last value; the least clk
high time of 4.6 ns leaves the latch time to decide a 10 mV read at ss with sae at its latest edge.
While ready is low q is held low and sae_g stays low.

## Power-down and wake-up

pd high cuts the bias (nbias is clamped to vss), turns the precharge devices off, blocks clk ahead
of every flip-flop, blocks sae and holds q low, all without a clock. Only the release is
synchronised. After pd falls, copsa_bias raises bias_ok once its mirror carries a set part of the
reference current; bias_ok passes a two-stage synchroniser clocked on clk's falling edges, and a
count of N = 4 more falling edges lets nbias settle to within 1% and the bitlines precharge. ready
then rises just after a clk falling edge, with sae low, so the first read that it allows has a
whole high phase. Once ready is high, no flip-flop of the sequencer toggles.

The wake-up row is measured at 100 MHz with pd released 0.3 ns before or after a clk rise. bias_ok
rises asynchronously to clk, and ready waits for the sixth clk falling edge after it, so another
phase of pd can add up to one clk period, and the wake-up time grows with clk's period.

pd is the sequencer's only reset. It must be high while vdd ramps up and until iref is present;
with pd low at power-up the sequencer's flip-flops can come up in the woken state, with ready high
while nbias and the bitlines are still rising.

In power-down the bitlines must float or be held at vdd. The power-down current row is measured with
them floating. Held at 0 V from outside the macro, the off precharge devices leak from vdd, and the
current exceeds that row's limit at ff, 1.98 V, 125 C.

## Electrical characteristics

@run

Each figure holds over the five corners below, with the 30 fixed-seed mismatch samples of each
corner where the row names samples. Min and max are over corners (and samples), typ is the tt
corner. The source column says what was simulated: the extraction of the drawn core (precharge,
preamplifier and latch, capacitance only) with the kit's standard cells from their own extracted
layouts, the schematic blocks, or the real-number model.

| Corner | Process | vdd (V) | Temperature (C) |
|---|---|---|---|
| tt | typical | 1.8 | 27 |
| ss | slow NMOS, slow PMOS | 1.62 | -40 |
| ff | fast NMOS, fast PMOS | 1.98 | 125 |
| sf | fast NMOS, slow PMOS | 1.62 | -40 |
| fs | slow NMOS, fast PMOS | 1.98 | 125 |

@table electrical

## Offset

The offset is found by bisection of clocked reads on the bitline differential, to 0.05 mV, with
the differential ramped from 0.2 ns after clk rises until 0.2 ns before sae's earliest edge, sae at
that edge, and q read 1.5 ns after clk falls. Its mean is that of the 30 samples.

@table offset

![offset distribution](datasheet/offset.png)

The offset budget adds the input pair's threshold and beta mismatch, the loads' mismatch referred to
the input, and the latch's offset over the gain that the preamplifier reaches by t_sae, at each
corner's operating point.

@table budget

## Sense delay against bitline differential

The delay runs from the rise of sae_g, the latch's sense enable, to q crossing half the supply, on
the extracted core with no mismatch, with the differential ramped over the wordline window. The
sense_delay row above runs from the macro's sae pin and so includes the sense-enable gate. The model is the
real-number SystemVerilog model, whose offset, gain, time constant and delays come from simulations
of the same corner in the same run, at other differentials than these; it reads as
t0 + tau_l ln(V1/|v|) plus the output latch's delay, for a preamplifier output v at t_sae. A negative
differential reads a 0.

@table delay

![sense delay against bitline differential](datasheet/delay.png)

## Read-error probability

The probability that one read of a bitline differential returns the wrong data, from the model:
the offset's normal distribution (mean and sigma of the model's corner) and the decision time
against the time from sae_g's rise to its fall with clk.

@table error

![read-error probability against bitline differential](datasheet/error.png)

## Bitline loading

The sense path's load on each bitline with clk high, 16-cell column included, from an ac run at
10 MHz through 1 kOhm sources, on the schematic blocks with the drawn core's extracted wiring. Most
of the differential figure is the input pair's gate-drain capacitance multiplied by the
preamplifier's gain.

@table capacitance

## Layout

copsa_core (precharge, preamplifier and latch) is drawn: 20.86 um by 80.25 um, 1674 um2, DRC clean in
KLayout's deck and Magic's full rules, LVS clean against the schematic. The preamplifier's input
pair is common centroid (ABBA over BAAB), the diode loads and cross-coupled pair share one matched
array, and the latch is mirrored about the vertical axis. The bias mirror, the output latch,
copsa_release and the sequencer are not drawn in this release.

![copsa_core layout](copsa_core_layout.png)
