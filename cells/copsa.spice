.subckt copsa vdd vss bl blb clk sae pd iref q ready
xwake clk sae pd bias_ok pre_n eq sae_g force pd_bias ready vdd vss copsa_wake
xbias iref nbias bias_ok pd_bias vdd vss copsa_bias
xcore bl blb pre_n eq nbias tail_en sae_g op_n on_n vdd vss copsa_core
xsr op_n on_n force q vdd vss copsa_srlatch

* tail_en tied high until copsa_release drives it, so the preamplifier's tail is on whenever the
* macro is powered
xtailtie tail_en vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate

* estimated wire loads between blocks
cwnbias nbias vss 10f
cwsetn op_n vss 5f
cwrstn on_n vss 5f
cwsaeg sae_g vss 10f
cwpren pre_n vss 10f
.ends copsa
