.subckt copsa_preamp bl blb outp outn eq nbias tail_en pbias source_off vdd vss
* input pair, thick oxide: W*L = 40 um2 for 1.8 mV pair sigma, W/L = 40 keeps it near weak inversion
* for gm, and its larger Vgs leaves the loads room at sf and -40 C; eight fingers of 5 um, drains shared
xin1 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63
xin2 outp blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63

* diode loads
xdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ five fingers of 1.2 um; W/L 8.6 for half the old current at the old density, so Vsg and the output common mode stay
xdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.7 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above

* cross-coupled pair
xxn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.7 ad=1.04 as=1.04 pd=7.98 ps=7.98 $ three fingers of 1.2 um, K = 0.6: loop gain 0.36
xxp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.7 ad=1.04 as=1.04 pd=7.98 ps=7.98 $ as above

* load current sources
xsn sourcen pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=8 ad=2.03 as=2.54 pd=16.32 ps=20.4 $ W/L 11 for a Vdsat under 0.2 V at half of each side's current; eight times the reference in copsa_bias
xsp sourcep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=8 ad=2.03 as=2.54 pd=16.32 ps=20.4 $ as above
xsswn outn source_off sourcen vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ in the drain, so that pbias is not kicked; about 20 mV at 19 uA at fs
xsswp outp source_off sourcep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as above

* charge cancellation on pbias. A switched-off source sinks into triode and draws channel charge from
* pbias, and gives it back when it returns, which moved pbias by 50 to 70 mV. This device's channel
* forms while the sources are on and takes and returns the same charge at the same edges.
xsoninvp source_on source_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsoninvn source_on source_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpcancel source_on pbias source_on vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=4 ad=0.91 as=1.52 pd=7.4 ps=11.3 $ a quarter of the two sources' gate area, from the nbias bench; their L and finger width, so that the threshold tracks

* tail
xtail tail nbias foot vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 75 uA at iref = 10 uA with the switch's drop, against the bias diode of 2.15 um
xswitch foot tail_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in the source, where its kick can be cancelled; 8 um, since its gate is most of tail_en's load, charged every cycle

* charge cancellation on nbias. The tail's gate gives charge back to nbias as the switch opens and
* takes it again as it closes, which left nbias 7 mV low at the release. This device's channel forms
* while tail_en is low and takes and returns the same charge at the same edges.
xcancel tail_en nbias tail_en vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.25 as=1.25 pd=9.18 ps=9.18 $ a quarter of the tail's gate area, from the nbias bench at every corner; the tail's L, so that its threshold tracks

* neutralisation: each bitline to the opposite output, bottom plate on the bitline
xneup outp bl sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, the input device's gate-drain capacitance at tt
xneun outn blb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as above

* output equaliser while clk is low: native NMOS, since a PMOS switch is off at a 0.8 V common mode
* and a low-threshold one is nearly off at 1.2 V with its back bias
xeq outp eq outn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends copsa_preamp
