.subckt copsa_release evaluate nbias pd_bias op_n on_n eq tail_en source_off vdd vss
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
* The same ramp, started by evaluate falling, so tail_en, low from the latch's decision or clk's fall,
* rises again 2.2 ns after clk falls at tt and 2.9 ns at ss. Its detector's pmos is low-threshold,
* which keeps that delay nearly flat over the corners.
xtailinp evaluate_n evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtailinn evaluate_n evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtailreset ramp_tail evaluate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailswitch ramp_tail evaluate_n sink_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailsource sink_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 4.9 uA: tail_en back 2.2 ns after clk falls at tt, 2.9 ns at ss, late enough to save tail current and early enough for the sources' return
xtailcap vss ramp_tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtaildetp tail_on ramp_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as the release's
xtaildetn tail_on ramp_tail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailsnap sink_tail tail_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the release's
xtailbufp tail_wait tail_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtailbufn tail_wait tail_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* latch decided
* Once one latch output has fallen the preamplifier's outputs are no longer read, so the tail and the
* load sources go off then rather than at clk's fall.
xdecp1 decided op_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, decided = nand(op_n, on_n); one gate on each latch output, so their loads stay equal
xdecp2 decided on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecn1 decided op_n decided_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecn2 decided_stack on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecn3 decided on_n decided_mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the same stack with its inputs swapped, so that op_n and on_n see the same gate
xdecn4 decided_mirror op_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above

* tail_en = not((evaluate_n and tail_wait) or decided)
xtailp3 tail_pstack decided vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in series with the pair below, so wider
xtailp1 tail_en evaluate_n tail_pstack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the gates of the tail switch and of the cancelling device, and their wire
xtailp2 tail_en tail_wait tail_pstack vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
xtailn1 tail_en tail_wait tail_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtailn2 tail_stack evaluate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtailn3 tail_en decided vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the tail may go off a little late

* load source return
* late falls at a current mirrored from nbias once tail_on rises, so the sources come back about 1.2 ns
* after the tail, once the outputs have slewed down on the whole tail current.
xlatep late tail_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlaten late tail_on sink_late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatesource sink_late nbias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ about 3.5 uA
xlatecap vss late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with the gate below, sets the 1.2 ns

* source_on = not((evaluate_n and late) or pd_bias or decided), source_off its inverse
xsrcp4 source_pstack2 decided vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xsrcp1 source_pstack pd_bias source_pstack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xsrcp2 source_on evaluate_n source_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xsrcp3 source_on late source_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above
xsrcn1 source_on pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsrcn2 source_on evaluate_n source_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsrcn3 source_nstack late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsrcn4 source_on decided vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsrcoffp source_off source_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the two source switches' gates and their wire
xsrcoffn source_off source_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* power-down
* nbias is clamped to vss there, so the sources are off and these nodes would float. evaluate is
* low, which holds ramp_eq at vdd and eq high, and the clamped ramp_tail holds tail_en high. The
* latch is reset, so decided is low, and pd_bias holds source_off high.
xpdsink sink_eq pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdstack eq_stack pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpdramp ramp_tail pd_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends copsa_release
