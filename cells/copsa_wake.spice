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
xbias pd vss vss vdd vdd pd_bias sky130_fd_sc_hd__buf_1 $ seven gates in copsa_bias

* equaliser release
* eq rises with clk's fall but falls 1.2 to 2.5 ns after its rise (1.58 ns at tt, 1.59 at ss, 1.17 at
* ff, 2.48 at sf, 1.34 at fs, the kit cells extracted), so the preamplifier's own mismatch has less
* time to build up before sae while the bitline signal ramps. dlygate4sd3 is slowest at sf and
* dlymetal6s6s at ss; two of the first and one of the second keep the release 1.2 ns or more ahead
* of sae at every corner. The chain switches at every clk edge, and two dlymetal6s6s more for a later
* release at ss and ff put the active current at its limit.
xeqin clkn_g vss vss vdd vdd eqd0 sky130_fd_sc_hd__inv_1
xeqd1 eqd0 vss vss vdd vdd eqd1 sky130_fd_sc_hd__dlygate4sd3_1
xeqd2 eqd1 vss vss vdd vdd eqd2 sky130_fd_sc_hd__dlygate4sd3_1
xeqd3 eqd2 vss vss vdd vdd eqd3 sky130_fd_sc_hd__dlymetal6s6s_1
xequalise eqd0 eqd3 vss vss vdd vdd eq sky130_fd_sc_hd__nand2_1 $ preamplifier output equaliser

.ends
