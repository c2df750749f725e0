Preamplifier load current sources and neutralisation
====================================================

Each side of the preamplifier is loaded by a low-threshold diode, the cross-coupled device of K = 4/7
times its W/L, and a long-channel pfet_01v8 current source that carries about 60% of the side's
current. The diode's and cross-coupled device's share of the current is what their gm and mismatch
follow, so the loads are smaller than before the sources and the gain is set by fewer, wider
fingers at a lower current density. The tail is 16 um wide for 75 uA at tt with the switch's drop,
and a MIM capacitor from each bitline to the opposite output cancels the input pair's gate-drain
capacitance in differential mode.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, um)
     - Function
   * - xdn, xdp (pfet_01v8_lvt)
     - 9.1/0.7, seven fingers
     - diode loads
   * - xxn, xxp (pfet_01v8_lvt)
     - 5.2/0.7, four fingers
     - cross-coupled pair, K = 4/7
   * - xsn, xsp (pfet_01v8)
     - 16.8/1, eight fingers of 2.1
     - load sources, each eight times the reference in copsa_bias
   * - xsswn, xsswp (pfet_01v8)
     - 2/0.15
     - switch in each source's drain, off while source_off is high
   * - xpcancel (pfet_01v8), xsoninvp, xsoninvn
     - 8.4/1, four fingers of 2.1
     - takes and returns the channel charge that the switched sources draw from pbias
   * - xtail, xcancel (nfet_01v8)
     - 16/1, 6.2/1
     - tail, and the device that cancels the tail switch's kick on nbias
   * - xneup, xneun (cap_mim_m3_1)
     - 3/3, 20 fF
     - neutralisation, bottom plate (met3) on the bitline

copsa_bias mirrors nbias into a PMOS reference diode of one source finger (2.1 um by 1 um), so pbias
follows the same reference current as the tail. In power-down the leg is off with nbias and pbias is
pulled to vdd, with no DC path. A detector compares a small mirror of pbias with a smaller mirror of
nbias, and bias_ok now rises only when both are up. Until the detector trips after power-down, a
boost leg of eight times the reference pulls pbias down, since the sources' gates hold about 0.3 pF.

Timing
------

The sources are switched in their drains, so their gate line stays at its level. With the tail off
and the sources on, the outputs would rise and take several nanoseconds to come back, and with the
sources on as the tail returns the outputs would slew down on only part of the tail current.
copsa_release therefore drives source_off as follows:

.. list-table::
   :header-rows: 1

   * - Signal
     - Falls (off)
     - Rises (on)
   * - tail_en
     - latch decided (nand of op_n and on_n) or clk falls
     - 2.2 ns after clk falls at tt, 2.9 ns at ss
   * - source_off (inverted)
     - with tail_en
     - 0.9 ns after tail_en at tt and ss, from a ramp on a mirror of nbias

source_off is high in power-down. A switched-off source falls into triode and draws a third of its
channel charge from pbias, and gives it back when it returns, which moved pbias by 50 to 70 mV.
xpcancel, driven by the complement of source_off, takes and returns the same charge at the same
edges.

Estimate before sizing and result
---------------------------------

The sizes were chosen from the schematic operating point at each corner, with the drawn core's
extracted wire loads and an estimate of the MIM plates' parasitics (1.5 fF on each bitline, 0.5 fF on
each output; the kit's model has none). The estimate column is from the design without mismatch
before the last two changes (the tail off at the latch's decision and the pbias leg at 0.68 um); the
results are from the final schematic, 30 mismatch samples where a row asks for them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the sources
     - Estimate
     - Result
   * - output capacitance a side, differential, 100 MHz (fF)
     - 129 to 162
     - 120 to 131
     - 125 to 142 at ff and fs, 106 to 170 at tt, ss and sf
   * - gm_in/C (per ns), worst corner
     - 3.0 (fs)
     - 3.2 (fs)
     - 2.88 (fs)
   * - gain at t_sae, ff and fs, schematic core
     - 3.23, 3.20
     - 3.61, 3.37
     - 3.45, 3.23 (least of 30)
   * - offset, ff (mV)
     - 4.63 (extracted, 30 samples)
     - 3.8 (matched pairs, clocked sensitivity of 1.53)
     - 3.24 (30 samples)
   * - input pair headroom at the decision, sf (V)
     - 0.025
     - 0.064
     - 0.059 (least of 30)
   * - bitline load in differential mode (fF)
     - 242 to 432
     - 88 to 128, 279 at sf
     - 26 to 184, 178 to 410 at sf

The offset estimate takes each pair's threshold sigma from the kit's constants, refers the loads and
sources by their gm over gm_in at the operating point (2.33 mV at ff without the latch), scales the
preamplifier's terms by the clocked sensitivity of the input pair measured on the design before the
sources (1.53 V per V at ff), and adds the latch's sigma over the gain at t_sae in quadrature.

At ff and fs the output capacitance did not fall, and the gain at t_sae rose only through the
restored tail current and the higher DC gain. The diode and cross-coupled pair are kept at a lower
current density than before, because at the old density the input pair's headroom through the
latch's decision at sf fell to 0.034 V (the sources carry the common mode as a current, so the
outputs' common-mode conductance is the loads' alone). The MIM capacitors add about 10 fF to each
output in differential mode, and the sources' drains a few more through their switches. The wide
spread of the figure at tt, ss and sf comes with the mismatch's shift of the outputs, which moves
the input device's gate-drain capacitance.

Limits
------

The bitline's differential load is not cancelled at sf: the thick-oxide pair's gate-drain capacitance
rises from 19 to 21 fF at tt, ff and fs to about 45 fF at sf, where its Vds is 0.2 V, so 29 of the 30
samples at sf stay over the 200 fF of row cin_diff_ff. A capacitor large enough for sf would leave
the load negative at the other corners.
