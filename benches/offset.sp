Copsa offset: bisection of clocked reads on the bitline differential
.include $ROOT/benches/fixtures/sense.spice
.control
save vdd q
let half = 0
let lo = -0.03
let hi = 0.03
let mid = 0
let step = 0
op
let half = v(vdd)/2
while step < 11
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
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
let offset_mv = 1000*(lo + hi)/2
let window_mv = 1000*(hi - lo)
echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&window_mv"
* a read 2 mV on the low side of the threshold: q must not rise and fall back before it is valid
let vlow = lo - 0.002
alterparam vd = $&vlow
reset
tran 50p 7.6n
meas tran qpeak max v(q) from=4.45n to=7.55n
meas tran qlast find v(q) at=7.55n
let q_glitch_mv = 1000*(qpeak - qlast)
echo "q_glitch_mv = $&q_glitch_mv"
.endc
.end
