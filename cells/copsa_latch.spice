.subckt copsa_latch inp inn sae_g op_n on_n vdd vss
* tail switch
xtail tail sae_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, low threshold since the inputs sit at vdd less the loads' Vsg; W*L = 5 um2 for 3.5 mV;
* L = 0.35 because for a given gate area the regeneration time goes as L^2: at L = 0.5 a 6 mV read took
* over 1.2 ns to decide at fs, 1.62 V, 125 C, while L = 0.25 doubles the overlap capacitance on outp
* and outn against L = 0.5 and costs gain at t_sae
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* regeneration: the nmos pair at W*L = 4 um2 carries most of the rest of the latch offset; the pmos
* pair added under 0.3 mV at ff and stays at 2 um2; L = 0.35 as for the input pair
xnp op_n on_n xp vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=23.38 ps=23.38
xnn on_n op_n xn vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=23.38 ps=23.38
xpp op_n on_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.98 ps=11.98
xpn on_n op_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.98 ps=11.98

* reset of all four inner nodes while sae_g is low, so no charge carries into the next decision
xrop op_n sae_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xron on_n sae_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxp xp sae_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrxn xn sae_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends copsa_latch
