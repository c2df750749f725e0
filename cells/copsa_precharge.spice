.subckt copsa_precharge bl blb pre_n vdd
* bitlines back within 5 mV of vdd 2 ns after clk falls, from 0 V after a long power-down
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equaliser, half width: it only has to null the last few mV between the lines
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends copsa_precharge
