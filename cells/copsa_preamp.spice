.subckt copsa_preamp bl blb outp outn eq nbias tail_en pbias source_off vdd vss
* input pair, thick oxide: W*L = 40 um2 for 1.8 mV pair sigma, W/L = 40 keeps it near weak inversion
* for gm, and its larger Vgs leaves the loads room at sf and -40 C; eight fingers of 5 um, drains shared
xin1 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63
xin2 outp blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63

* diode loads, low threshold, at the current density of the 11.2/0.7 loads at about half of their
* current, which keeps Vsg near 0.75 V at sf and -40 C; five unit fingers of 1.2 um
xdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pair, K = 0.6 of the diodes in three unit fingers; not below 0.56, or with the sources
* carrying half the current the diodes' gm/Id falls and so does the output common mode
xxn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.7 ad=1.044 as=1.044 pd=7.78 ps=7.78
xxp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.7 ad=1.044 as=1.044 pd=7.78 ps=7.78

* current-source loads, about half of each side's current from pbias; long channel for matching and
* output resistance, switched in their drains so that pbias stays quiet
xsrcp srcp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers of 2 um, to be sized for a Vdsat of 0.2 V
xsrcn srcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two fingers of 2 um, to be sized for a Vdsat of 0.2 V
xswp outp source_off srcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, since it is only on or off
xswn outn source_off srcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, since it is only on or off

* neutralisation, each bitline to the output that its own input device does not drive; top plate on
* the output, since the bottom plate's parasitic then loads the bitline
xcp outp bl sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ about 10 fF at tt, near the input pair's gate-drain capacitance
xcn outn blb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ about 10 fF at tt, near the input pair's gate-drain capacitance

* tail, 7.5 times the bias diode: 75 uA at iref = 10 uA
xtail tail nbias foot vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail switch, off while tail_en is low
xswitch foot tail_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in the source, where its kick can be cancelled; 8 um, since its gate is most of tail_en's load, charged every cycle, at the cost of 7% of the tail current at tt

* charge cancellation on nbias. The tail's gate gives charge back to nbias as the switch opens and
* takes it again as it closes, which left nbias 7 mV low at the release. This device's channel forms
* while tail_en is low and takes and returns the same charge at the same edges.
xcancel tail_en nbias tail_en vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the tail's gate area, from the nbias bench at every corner; the tail's L, so that its threshold tracks

* output equaliser while clk is low: native NMOS, since a PMOS switch is off at a 0.8 V common mode
* and a low-threshold one is nearly off at 1.2 V with its back bias
xeq outp eq outn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends copsa_preamp
