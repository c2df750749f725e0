.subckt copsa_release evaluate nbias pd_bias eq tail_en vdd vss
* equaliser release
* ramp_eq is held at vdd while evaluate is low and falls at a current mirrored from nbias once it
* rises. The detector's regular pmos trips later at 1.62 V and cold, where it has the least gate
* drive, so the release is earliest at ff and fs, whose preamplifier is slowest, and latest at ss and
* sf. Once it trips, the snap device empties the ramp, so the detector conducts for tens of ps only.
xeqreset ramp_eq evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ramp back at vdd within 0.3 ns of clk fall
xeqswitch ramp_eq evaluate sink_eq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drops tens of mV at the mirrored current
xeqsource sink_eq nbias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 8.8 uA, for a release by 1 ns at ff, where the gain at t_sae needs it
xeqcap vss ramp_eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 fF on the ramp with the detector's gates
xeqdetp released ramp_eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the current through the detector while the ramp passes
xeqdetn released ramp_eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
xeqsnap sink_eq released vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, several times the mirrored current

* eq = nand(evaluate, released), up at once when evaluate falls
xeqp1 eq evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the core's native switch and about 10 fF of wire
xeqp2 eq released vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xeqn1 eq released eq_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xeqn2 eq_stack evaluate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* tail enable
* The same ramp, started by evaluate falling, so tail_en falls with clk and rises again 1.8 (ff) to 2.5 ns
* later. Its detector's pmos is low-threshold, which keeps that delay nearly flat over the corners.
xtailinp evaluate_n evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtailinn evaluate_n evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtailreset ramp_tail evaluate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailswitch ramp_tail evaluate_n sink_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailsource sink_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 5.6 uA: tail_en back 1.8 to 2.5 ns after clk falls with the drawn switch and cancelling device as its load
xtailcap vss ramp_tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtaildetp tail_on ramp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as the release's
xtaildetn tail_on ramp_tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailsnap sink_tail tail_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailbufp tail_wait tail_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtailbufn tail_wait tail_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* tail_en = nand(evaluate_n, tail_wait)
xtailp1 tail_en evaluate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the gates of the tail switch and of the cancelling device, and their wire
xtailp2 tail_en tail_wait vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtailn1 tail_en tail_wait tail_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtailn2 tail_stack evaluate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* power-down
* nbias is clamped to vss there, so the sources are off and these nodes would float. evaluate is
* low, which holds ramp_eq at vdd and eq high, and the clamped ramp_tail holds tail_en high.
xpdsink sink_eq pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdstack eq_stack pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdramp ramp_tail pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends copsa_release
