Copsa reads of a small cell signal on the test column with floating bitlines
.include $ROOT/benches/fixtures/column_small.spice
.control
save vdd bl blb q sae_g xcore.outp xcore.outn wl0 wl1 op_n on_n
tran 20p 27.6n
let half = mean(v(vdd))/2
let errors = 0
let dv_mv = 1e3
let preamp_mv = 1e3

* cell 0 holds 1 and pulls blb, cell 1 holds 0 and pulls bl
foreach read 0 2
  let sign = 1 - $read
  let start = 1n + $read*10n
  let at_sae = start + 3.45n
  let at_q = start + 6.55n
  let line = sign*(v(bl) - v(blb))
  let out = sign*(v(xcore.outp) - v(xcore.outn))
  let dvl = -1
  let outl = -1
  let ql = -1
  meas tran dvl find line at=$&at_sae
  meas tran outl find out at=$&at_sae
  meas tran ql find v(q) at=$&at_q
  let errors = errors + ((ql gt half) ne (sign gt 0))
  if 1000*dvl lt dv_mv
    let dv_mv = 1000*dvl
  end
  if 1000*outl lt preamp_mv
    let preamp_mv = 1000*outl
  end
end

echo "errors = $&errors"
echo "dv_mv = $&dv_mv"
echo "preamp_mv = $&preamp_mv"
set wr_singlescale
set wr_vecnames
wrdata column_small.txt v(bl) v(blb) v(q) v(sae_g) v(xcore.outp) v(xcore.outn) v(wl0) v(wl1) v(op_n) v(on_n)
.endc
.end
