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
  tran 50p 6n
  let qv = -1
  meas tran qv find v(q) at=5.95n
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
.endc
.end
