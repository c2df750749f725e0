.subckt copsa_column bl blb
+ req0 req1 req2 req3 req4 req5 req6 req7 req8 req9 req10 req11 req12 req13 req14 req15
+ ready vddc vss

* wordline drivers
xwl0 req0 ready vss vss vddc vddc wl0 sky130_fd_sc_hd__and2_1
xwl1 req1 ready vss vss vddc vddc wl1 sky130_fd_sc_hd__and2_1
xwl2 req2 ready vss vss vddc vddc wl2 sky130_fd_sc_hd__and2_1
xwl3 req3 ready vss vss vddc vddc wl3 sky130_fd_sc_hd__and2_1
xwl4 req4 ready vss vss vddc vddc wl4 sky130_fd_sc_hd__and2_1
xwl5 req5 ready vss vss vddc vddc wl5 sky130_fd_sc_hd__and2_1
xwl6 req6 ready vss vss vddc vddc wl6 sky130_fd_sc_hd__and2_1
xwl7 req7 ready vss vss vddc vddc wl7 sky130_fd_sc_hd__and2_1
xwl8 req8 ready vss vss vddc vddc wl8 sky130_fd_sc_hd__and2_1
xwl9 req9 ready vss vss vddc vddc wl9 sky130_fd_sc_hd__and2_1
xwl10 req10 ready vss vss vddc vddc wl10 sky130_fd_sc_hd__and2_1
xwl11 req11 ready vss vss vddc vddc wl11 sky130_fd_sc_hd__and2_1
xwl12 req12 ready vss vss vddc vddc wl12 sky130_fd_sc_hd__and2_1
xwl13 req13 ready vss vss vddc vddc wl13 sky130_fd_sc_hd__and2_1
xwl14 req14 ready vss vss vddc vddc wl14 sky130_fd_sc_hd__and2_1
xwl15 req15 ready vss vss vddc vddc wl15 sky130_fd_sc_hd__and2_1

* cells and wires
xcells bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddc vss copsa_cells
.ends copsa_column

.subckt copsa_cells bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddc vss

* cells
xc0 bl blb wl0 vddc vss copsa_bitcell
xc1 bl blb wl1 vddc vss copsa_bitcell
xc2 bl blb wl2 vddc vss copsa_bitcell
xc3 bl blb wl3 vddc vss copsa_bitcell
xc4 bl blb wl4 vddc vss copsa_bitcell
xc5 bl blb wl5 vddc vss copsa_bitcell
xc6 bl blb wl6 vddc vss copsa_bitcell
xc7 bl blb wl7 vddc vss copsa_bitcell
xc8 bl blb wl8 vddc vss copsa_bitcell
xc9 bl blb wl9 vddc vss copsa_bitcell
xc10 bl blb wl10 vddc vss copsa_bitcell
xc11 bl blb wl11 vddc vss copsa_bitcell
xc12 bl blb wl12 vddc vss copsa_bitcell
xc13 bl blb wl13 vddc vss copsa_bitcell
xc14 bl blb wl14 vddc vss copsa_bitcell
xc15 bl blb wl15 vddc vss copsa_bitcell

* wordline wires
* about 10 um each at 0.2 fF/um, an estimated 3.6 um cell width plus the route from the driver
cwl0 wl0 vss 2f
cwl1 wl1 vss 2f
cwl2 wl2 vss 2f
cwl3 wl3 vss 2f
cwl4 wl4 vss 2f
cwl5 wl5 vss 2f
cwl6 wl6 vss 2f
cwl7 wl7 vss 2f
cwl8 wl8 vss 2f
cwl9 wl9 vss 2f
cwl10 wl10 vss 2f
cwl11 wl11 vss 2f
cwl12 wl12 vss 2f
cwl13 wl13 vss 2f
cwl14 wl14 vss 2f
cwl15 wl15 vss 2f

* bitline wires
* 16 cells at an estimated 2.5 um pitch plus 20 um of routing to the macro make 60 um a line, so 12 fF
* at 0.2 fF/um, placed as 0.5 fF at each cell and 4 fF at the pins. Wire resistance (about 50 ohm of
* met1) is left out because it adds under 10 ps to a bitline edge.
cbl0 bl vss 0.5f
cblb0 blb vss 0.5f
cbl1 bl vss 0.5f
cblb1 blb vss 0.5f
cbl2 bl vss 0.5f
cblb2 blb vss 0.5f
cbl3 bl vss 0.5f
cblb3 blb vss 0.5f
cbl4 bl vss 0.5f
cblb4 blb vss 0.5f
cbl5 bl vss 0.5f
cblb5 blb vss 0.5f
cbl6 bl vss 0.5f
cblb6 blb vss 0.5f
cbl7 bl vss 0.5f
cblb7 blb vss 0.5f
cbl8 bl vss 0.5f
cblb8 blb vss 0.5f
cbl9 bl vss 0.5f
cblb9 blb vss 0.5f
cbl10 bl vss 0.5f
cblb10 blb vss 0.5f
cbl11 bl vss 0.5f
cblb11 blb vss 0.5f
cbl12 bl vss 0.5f
cblb12 blb vss 0.5f
cbl13 bl vss 0.5f
cblb13 blb vss 0.5f
cbl14 bl vss 0.5f
cblb14 blb vss 0.5f
cbl15 bl vss 0.5f
cblb15 blb vss 0.5f
cbl_route bl vss 4f
cblb_route blb vss 4f

.ends copsa_cells
