.subckt copsa_wake clk sae pd bias_ok pre_n eq sae_g force pd_bias ready vdd vss

* clock block
* clk goes on the nand's upper nmos and pdb on the lower one, so a running clk moves no internal
* node while pd is high.
xpdb pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_2 $ four gates and both resets
xclkgate clk pdb vss vss vdd vdd clkn_g sky130_fd_sc_hd__nand2_1 $ only gate that sees a running clk in power-down

* release synchroniser
xsync1 clkn_g bias_ok pdb vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1 $ bias_ok is asynchronous
xsync2 clkn_g sync1 pdb vss vss vdd vdd sync2 sky130_fd_sc_hd__dfrtp_1 $ second stage for metastability
xready sync2 vss vss vdd vdd ready sky130_fd_sc_hd__buf_2 $ output pin and the sense-enable gate

* outputs
xforce sync2 pdb vss vss vdd vdd force sky130_fd_sc_hd__nand2_1 $ one sr latch input
xsaenand sae ready pdb vss vss vdd vdd sae_n sky130_fd_sc_hd__nand3_2 $ sae on the upper nmos, late input and quiet in power-down
xsaedrive sae_n vss vss vdd vdd sae_g sky130_fd_sc_hd__inv_4 $ about 40 fF, 0.28 ns from sae at ss against 0.46 ns for and3_2
xprecharge clkn_g pdb vss vss vdd vdd pre_n sky130_fd_sc_hd__nand2_2 $ about 40 fF of precharge gates
xequalise clkn_g vss vss vdd vdd eq sky130_fd_sc_hd__buf_2 $ preamplifier output equaliser
xbias pd vss vss vdd vdd pd_bias sky130_fd_sc_hd__buf_1 $ seven gates in copsa_bias

.ends
