Copsa preamplifier gain with the latch as load
.include $ROOT/benches/fixtures/blocks.spice
.control
save vdd outp outn bl blb sbl sblb
let vddv = 0
let gain_vv = 0
let vds_margin_v = 0
let outcm_v = 0
let tail_ua = 0
let tau_ns = 0
let eq_kohm = 0
let gain_dc_vv = 0
let g0 = 0
let cin_diff_ff = 0
let cin_cm_ff = 0
op
let vddv = v(vdd)

* evaluation phase held: clk high, equaliser and precharge off
alterparam clk0 = $&vddv
reset
save all
op
let vds_margin_v = min(@m.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[vdsat], @m.xamp.xin2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xamp.xin2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let outcm_v = (v(outp) + v(outn))/2
let tail_ua = 1e6*@m.xamp.xtail.msky130_fd_pr__nfet_01v8[id]
dc vdiff -1m 1m 1m
let out = v(outp) - v(outn)
let gain_dc_vv = (out[2] - out[0])/2m
ac lin 1 1k 1k
let gain_vv = mag(v(outp) - v(outn))/mag(v(bl) - v(blb))
ac dec 20 1meg 10g
let gac = mag(v(outp) - v(outn))/mag(v(bl) - v(blb))
let g0 = gac[0]
meas ac f3db when gac=$&g0/1.41421 fall=1
let tau_ns = 1e9/(2*3.14159265*f3db)

* bitline loading at 10 MHz, through the 1 kohm sources, column included
ac lin 1 10meg 10meg
let cin_diff_ff = 1e15*imag((v(sbl) - v(bl))/1k/v(bl))/(2*3.14159265*10meg)
alterparam acphase = 0
reset
ac lin 1 10meg 10meg
let cin_cm_ff = 1e15*imag((v(sbl) - v(bl))/1k/v(bl))/(2*3.14159265*10meg)

* equaliser on: clk low
alterparam clk0 = 0
reset
op
let eq_kohm = 1e-3/@m.xamp.xeq.msky130_fd_pr__nfet_03v3_nvt[gds]

echo "gain_vv = $&gain_vv"
echo "gain_dc_vv = $&gain_dc_vv"
echo "vds_margin_v = $&vds_margin_v"
echo "outcm_v = $&outcm_v"
echo "tail_ua = $&tail_ua"
echo "tau_ns = $&tau_ns"
echo "eq_kohm = $&eq_kohm"
echo "cin_diff_ff = $&cin_diff_ff"
echo "cin_cm_ff = $&cin_cm_ff"
.endc
.end
