.subckt copsa_preamp bl blb outp outn eq nbias tail_en vdd vss
* input pair, thick oxide: W*L = 40 um2 for 1.8 mV pair sigma, W/L = 40 keeps it near weak inversion
* for gm, and its larger Vgs leaves the loads room at sf and -40 C; eight fingers of 5 um, drains shared
xin1 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63
xin2 outp blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63

* diode loads, low threshold: W/L = 16 for a Vsg of 0.88 V at sf and -40 C, which leaves the input pair
* 0.07 V above Vdsat there; W*L = 7.8 um2, since
* their mismatch is the largest share of the offset and a larger area slows the outputs
xdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.25 as=3.25 pd=22.98 ps=22.98
xdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.7 ad=3.25 as=3.25 pd=22.98 ps=22.98

* cross-coupled pair, K = 0.75 of the diodes: gain near 8, loop gain K^2 below one
xxn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.7 ad=2.44 as=2.44 pd=17.38 ps=17.38
xxp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.7 ad=2.44 as=2.44 pd=17.38 ps=17.38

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
