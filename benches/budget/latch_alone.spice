* the latch alone, its inputs stepped from the preamplifier's output common mode (vcm) to vcm +- vd/2
* through 1 kohm, sense enable through the kit's buf_4 and the output latch as load
.param vcm=1.1 vd=0 tstep=0.5n tsae=1n
vdd vdd 0 {vdd}
vss vss 0 0

vinp sinp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+50p} {vcm+vd/2})
vinn sinn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+50p} {vcm-vd/2})
rinp sinp inp 1k
rinn sinn inn 1k
vsae sae 0 pwl(0 0 {tsae-50p} 0 {tsae+50p} {vdd})
xdsae sae vss vss vdd vdd sae_g sky130_fd_sc_hd__buf_4

xlat inp inn sae_g op_n on_n vdd vss copsa_latch
vforce force 0 {vdd}
xsr op_n on_n force q vdd vss copsa_srlatch

* wire loads of the drawn core, from its extraction
cwinp inp vss 18.6f
cwinn inn vss 18.6f
cwopn op_n vss 14.5f
cwonn on_n vss 14.5f

* the common mode comes from a preamplifier of its own in the evaluation phase, bitlines at vdd
iref vdd iref 10u
vpd pd_bias 0 0
xbias iref nbias bias_ok pd_bias vdd vss copsa_bias
xcm vdd vdd cmp cmn vss nbias vdd vdd vss copsa_preamp
