* the schematic blocks on the sense fixture, with the kit gates and copsa_release of the
* extracted-core benches, so the gain at t_sae is reached as in a read
.include $ROOT/benches/fixtures/imposed_read.spice

xpre bl blb pre_n vdd copsa_precharge
xamp bl blb outp outn eq nbias tail_en vdd vss copsa_preamp
xlat outp outn sae_g op_n on_n vdd vss copsa_latch

* wire loads of the drawn core, from its extraction
cwbl bl vss 19.6f
cwblb blb vss 19.6f
cwoutp outp vss 18.6f
cwoutn outn vss 18.6f
cwopn op_n vss 14.5f
cwonn on_n vss 14.5f
