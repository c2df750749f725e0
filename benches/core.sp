Copsa drawn core alone: preamplifier output reached at sense enable
.include $ROOT/cells/copsa_bias.spice
.include $ROOT/cells/copsa_srlatch.spice
.include $ROOT/cells/copsa_release.spice
.include $ROOT/column/copsa_bitcell.spice
.include $ROOT/benches/fixtures/sense.spice
.control
save xcore.outp xcore.outn
let swing = 0
foreach polarity 1 -1
  let vdv = 0.01*$polarity
  alterparam vd = $&vdv
  reset
  tran 50p 4.5n
  let out = v(xcore.outp) - v(xcore.outn)
  meas tran odt find out at=4.45n
  let swing = swing + $polarity*odt
end
* reads of plus and minus 10 mV, so that a systematic output offset cancels
let gain_tsae_vv = swing/0.02
echo "gain_tsae_vv = $&gain_tsae_vv"
.endc
.end
