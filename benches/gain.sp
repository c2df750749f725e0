Copsa preamplifier gain with the latch as load
.include $ROOT/benches/fixtures/sense.spice
.control
save vdd xcore.outp xcore.outn
let vddv = 0
let g1 = 0
let g2 = 0
let od1 = 0
let gain_vv = 0
let gain_tsae_vv = 0
let vds_margin_v = 0
let outcm_v = 0
let tail_ua = 0
let tau_ns = 0
let eq_kohm = 0
let gain_dc_vv = 0
let g0 = 0
op
let vddv = v(vdd)

* gain reached at t_sae, from reads of plus and minus 10 mV
foreach polarity 1 -1
  let vdv = 0.01*$polarity
  alterparam vd = $&vdv
  reset
  tran 50p 5n
  let out = v(xcore.outp) - v(xcore.outn)
  meas tran odt find out at=4.7n
  let od1 = od1 + $polarity*odt
end
let gain_tsae_vv = od1/0.02

* evaluation phase held: clk high, equaliser and precharge off
alterparam clk0 = $&vddv
alterparam vd = 0
reset
save all
op
let vds_margin_v = min(@m.xcore.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xcore.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[vdsat], @m.xcore.xamp.xin2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xcore.xamp.xin2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let outcm_v = (v(xcore.outp) + v(xcore.outn))/2
let tail_ua = 1e6*@m.xcore.xamp.xtail.msky130_fd_pr__nfet_01v8[id]
dc vdiff -1m 1m 1m
let out = v(xcore.outp) - v(xcore.outn)
let gain_dc_vv = (out[2] - out[0])/2m
ac lin 1 1k 1k
let gain_vv = mag(v(xcore.outp) - v(xcore.outn))/mag(v(bl) - v(blb))
ac dec 20 1meg 10g
let gac = mag(v(xcore.outp) - v(xcore.outn))/mag(v(bl) - v(blb))
let g0 = gac[0]
meas ac f3db when gac=$&g0/1.41421 fall=1
let tau_ns = 1e9/(2*3.14159265*f3db)

* equaliser on: clk low
alterparam clk0 = 0
reset
op
let eq_kohm = 1e-3/@m.xcore.xamp.xeq.msky130_fd_pr__nfet_03v3_nvt[gds]

echo "gain_vv = $&gain_vv"
echo "gain_dc_vv = $&gain_dc_vv"
echo "gain_tsae_vv = $&gain_tsae_vv"
echo "vds_margin_v = $&vds_margin_v"
echo "outcm_v = $&outcm_v"
echo "tail_ua = $&tail_ua"
echo "tau_ns = $&tau_ns"
echo "eq_kohm = $&eq_kohm"
.endc
.end
