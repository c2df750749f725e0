.subckt copsa_core bl blb pre_n eq nbias sae_g op_n on_n vdd vss
xpre bl blb pre_n vdd copsa_precharge
xamp bl blb outp outn eq nbias vdd vss copsa_preamp
xlat outp outn sae_g op_n on_n vdd vss copsa_latch

* estimated wire loads, until the core is drawn
cwoutp outp vss 5f
cwoutn outn vss 5f
cwopn op_n vss 3f
cwonn on_n vss 3f
.ends copsa_core
