.subckt copsa_preamp bl blb outp outn eq nbias tail_en pbias source_off vdd vss
* input pair, thick oxide: W*L = 40 um2 for 1.8 mV pair sigma, W/L = 40 keeps it near weak inversion
* for gm, and its larger Vgs leaves the loads room at sf and -40 C; eight fingers of 5 um, drains shared
xin1 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63
xin2 outp blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63

* diode loads, low threshold
* They carry about a third of each side's current, at a lower density than before the load sources:
* at the old density the outputs sat 40 mV lower at sf and the input pair's headroom through the
* latch's decision fell to 0.04 V.
xdn outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.1 l=0.7 ad=2.639 as=2.639 pd=18.78 ps=18.78 $ seven fingers of 1.3 um; 6.4 um2 keeps the gain's spread over mismatch inside 15 V/V
xdp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.1 l=0.7 ad=2.639 as=2.639 pd=18.78 ps=18.78 $ as above

* cross-coupled pair, K = 4/7 of the diodes: loop gain 0.33
xxn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.7 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ four fingers of 1.3 um; a higher K lifted the gain past 13 at tt
xxp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.7 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ as above

* load current sources, about 60% of each side's current, off with the tail
xsn sourcen pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=1 nf=8 ad=4.87 as=6.09 pd=4.64 ps=9.98 $ eight fingers of 2.1 um, each the reference in copsa_bias; W/L 16.8 for a Vdsat near 0.2 V at 23 uA; at L = 0.7 their gds took the gain at ff to 6.4
xsp sourcep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=1 nf=8 ad=4.87 as=6.09 pd=4.64 ps=9.98 $ as above
xsswn outn source_off sourcen vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.58 $ small, since its drain is on the output; at 1 um it left the source 11 mV above Vdsat at ff; a cascode at ss and sf
xsswp outp source_off sourcep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=0.58 $ as above

* charge cancellation on pbias. A source whose switch opens falls into triode and draws channel charge
* from pbias, and gives it back when the switch closes, which moved pbias by 50 to 70 mV. This device's
* channel forms while the sources are on and gives and takes the same charge at the same edges.
xsoninvp source_on source_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ forms the cancelling channel within 0.1 ns, as fast as the sources leave triode
xsoninvn source_on source_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xpcancel source_on pbias source_on vdd sky130_fd_pr__pfet_01v8 w=8.4 l=1 nf=4 ad=2.44 as=3.65 pd=2.32 ps=7.54 $ a quarter of the sources' gate area, from the nbias bench; their L and finger width, so that the threshold tracks

* tail
xtail tail nbias foot vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 75 uA at tt with the switch's drop, against the 2.15 um bias diode
xswitch foot tail_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in the source, where its kick can be cancelled; 8 um, since its gate is most of tail_en's load, charged every cycle

* charge cancellation on nbias. The tail's gate gives charge back to nbias as the switch opens and
* takes it again as it closes, which left nbias 7 mV low at the release. This device's channel forms
* while tail_en is low and takes and returns the same charge at the same edges.
xcancel tail_en nbias tail_en vss sky130_fd_pr__nfet_01v8 w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ about 0.4 of the tail's gate area, from the nbias bench at every corner with the tail off from the latch's decision; the tail's L, so that its threshold tracks

* neutralisation
xneup outp bl sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, the input device's gate-drain capacitance at tt; the met3 plate, the larger parasitic, on the bitline, where it costs less than on the output
xneun outn blb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as above

* output equaliser while clk is low: native NMOS, since a PMOS switch is off at a 0.8 V common mode
* and a low-threshold one is nearly off at 1.2 V with its back bias
xeq outp eq outn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends copsa_preamp
