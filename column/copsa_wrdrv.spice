* vddc is unused, since both devices are pull-downs
.subckt copsa_wrdrv bl blb wr1 wr0 vddc vss

* write 1
xpull_blb blb wr1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write 0
xpull_bl bl wr0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends copsa_wrdrv
