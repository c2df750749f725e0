Copsa offset: bisection of clocked reads on the bitline differential
.include $ROOT/benches/fixtures/sense.spice
.control
save vdd q xcore.outp xcore.outn
let half = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let steps = 7
let pair = 0.01
let out_zero = 0
let out_pair = 0
let estimate = 0
let bracket = 3.2m
let attempt = 0
let low_end = 0
let high_end = 0
let vlow = 0
let base_bl = 0
let base_blb = 0
let end_point = 0
let ramp_bl = 0
let ramp_blb = 0
op
let half = v(vdd)/2

* each read sets the end of the bitline ramps with alter, since a reset loads the kit's models again,
* about 0.45 s a read
let base_bl = @vbl[pwl]
let base_blb = @vblb[pwl]
let end_point = vector(length(base_bl)) eq (length(base_bl) - 1)

* bracket: the preamplifier's own threshold from its output at sae for 0 and 10 mV, with 3.2 mV either
* side for the latch's share, which has a sigma of 1.4 mV or less at every corner
alter @vbl[pwl] = base_bl
alter @vblb[pwl] = base_blb
tran 50p 4.5n
let out = v(xcore.outp) - v(xcore.outn)
meas tran out_read find out at=4.45n
let out_zero = out_read
let ramp_bl = base_bl
let ramp_blb = base_blb - end_point*pair
alter @vbl[pwl] = ramp_bl
alter @vblb[pwl] = ramp_blb
tran 50p 4.5n
let out = v(xcore.outp) - v(xcore.outn)
meas tran out_read find out at=4.45n
let out_pair = out_read
let estimate = -pair*out_zero/(out_pair - out_zero)
let lo = estimate - bracket
let hi = estimate + bracket

* bisection of clocked reads, 0.05 mV from the bracket; a threshold outside it leaves an end untouched,
* and the bisection is run again from plus and minus 30 mV
while attempt < 2
  let low_end = lo
  let high_end = hi
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    let ramp_bl = base_bl - end_point*(abs(mid) - mid)/2
    let ramp_blb = base_blb - end_point*(abs(mid) + mid)/2
    alter @vbl[pwl] = ramp_bl
    alter @vblb[pwl] = ramp_blb
    tran 50p 7.6n
    let qv = -1
    meas tran qv find v(q) at=7.55n
    if qv gt half
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let attempt = attempt + 1
  if lo eq low_end or hi eq high_end
    let lo = -0.03
    let hi = 0.03
    let steps = 11
  else
    let attempt = 2
  end
end
let offset_mv = 1000*(lo + hi)/2
let window_mv = 1000*(hi - lo)
echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&window_mv"

* a read 2 mV on the low side of the threshold: q must not rise and fall back before it is valid
let vlow = lo - 0.002
let ramp_bl = base_bl - end_point*(abs(vlow) - vlow)/2
let ramp_blb = base_blb - end_point*(abs(vlow) + vlow)/2
alter @vbl[pwl] = ramp_bl
alter @vblb[pwl] = ramp_blb
tran 50p 7.6n
meas tran qpeak max v(q) from=4.45n to=7.55n
meas tran qlast find v(q) at=7.55n
let q_glitch_mv = 1000*(qpeak - qlast)
echo "q_glitch_mv = $&q_glitch_mv"
.endc
.end
