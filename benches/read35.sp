Copsa read of a 35 mV bitline differential in both polarities
.include $ROOT/benches/fixtures/sense.spice
.control
save vdd q xcore.outp xcore.outn clk sae eq
let half = 0
let errors = 0
let preamp_mv = 1e3
let sign = 0
let vdv = 0
let wrong = 0
let swing = 0
let release_ns = 0
let window_ns = 1e3
let base_bl = 0
let base_blb = 0
let end_point = 0
let ramp_bl = 0
let ramp_blb = 0
op
let half = v(vdd)/2

* each read sets the end of the bitline ramps with alter, since a reset loads the kit's models again
let base_bl = @vbl[pwl]
let base_blb = @vblb[pwl]
let end_point = vector(length(base_bl)) eq (length(base_bl) - 1)

foreach polarity 1 -1
  let sign = $polarity
  let vdv = 0.035*sign
  let ramp_bl = base_bl - end_point*(abs(vdv) - vdv)/2
  let ramp_blb = base_blb - end_point*(abs(vdv) + vdv)/2
  alter @vbl[pwl] = ramp_bl
  alter @vblb[pwl] = ramp_blb
  tran 50p 7.6n
  let qv = -1
  meas tran qv find v(q) at=7.55n
  let out = sign*(v(xcore.outp) - v(xcore.outn))
  let outv = -1
  meas tran outv find out at=4.45n
  let wrong = (qv gt half) ne (sign gt 0)
  let errors = errors + wrong
  if 1000*outv lt preamp_mv
    let preamp_mv = 1000*outv
  end
end

* gain reached at t_sae, from reads of plus and minus 10 mV
foreach polarity 1 -1
  let vdv = 0.01*$polarity
  let ramp_bl = base_bl - end_point*(abs(vdv) - vdv)/2
  let ramp_blb = base_blb - end_point*(abs(vdv) + vdv)/2
  alter @vbl[pwl] = ramp_bl
  alter @vblb[pwl] = ramp_blb
  tran 50p 4.5n
  let out = v(xcore.outp) - v(xcore.outn)
  meas tran odt find out at=4.45n
  let swing = swing + $polarity*odt

  * release: eq through vdd/2 after clk; window: from there to sae's earliest edge
  let tclk = -1
  let tsae = -1
  let teq = -1
  meas tran tclk when v(clk)=half rise=1
  meas tran tsae when v(sae)=half rise=1
  meas tran teq when v(eq)=half fall=1
  let rel = 1e9*(teq - tclk)
  let win = 1e9*(tsae - teq)
  if teq lt tclk
    let rel = 1e3
    let win = -1e3
  end
  if rel gt release_ns
    let release_ns = rel
  end
  if win lt window_ns
    let window_ns = win
  end
end
let gain_tsae_vv = swing/0.02

echo "errors = $&errors"
echo "preamp_mv = $&preamp_mv"
echo "gain_tsae_vv = $&gain_tsae_vv"
echo "release_ns = $&release_ns"
echo "window_ns = $&window_ns"
.endc
.end
