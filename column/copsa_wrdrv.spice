.subckt copsa_wrdrv bl blb wr1 wr0 vddc vss

* enables inverted for the pull-ups
xinv1p wr1_n wr1 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n wr1_n wr1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv0p wr0_n wr0 vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n wr0_n wr0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* write 1: blb low, bl held high
* the high side must be driven, because every open cell that holds a 0 discharges it otherwise
xpull_blb blb wr1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_bl bl wr1_n vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* write 0: bl low, blb held high
xpull_bl bl wr0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_blb blb wr0_n vddc vddc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends copsa_wrdrv
