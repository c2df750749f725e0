.subckt copsa vdd vss bl blb clk sae pd iref q ready
xwake clk sae pd bias_ok pre_n evaluate sae_g force pd_bias ready vdd vss copsa_wake
xbias iref nbias bias_ok pd_bias vdd vss copsa_bias
xrelease evaluate nbias pd_bias eq tail_en vdd vss copsa_release
xcore bl blb pre_n eq nbias tail_en sae_g op_n on_n vdd vss copsa_core
xsr op_n on_n force q vdd vss copsa_srlatch

* estimated wire loads between blocks
cwnbias nbias vss 10f
cwsetn op_n vss 5f
cwrstn on_n vss 5f
cwsaeg sae_g vss 10f
cwpren pre_n vss 10f
cwevaluate evaluate vss 5f
cweq eq vss 10f
cwtailen tail_en vss 10f
.ends copsa
