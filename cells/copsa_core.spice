.subckt copsa_core bl blb pre_n eq nbias tail_en sae_g op_n on_n vdd vss
xpre bl blb pre_n vdd copsa_precharge
xamp bl blb outp outn eq nbias tail_en vdd vss copsa_preamp
xlat outp outn sae_g op_n on_n vdd vss copsa_latch
.ends copsa_core
