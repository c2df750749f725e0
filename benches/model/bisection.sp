* static offset: q is read late, so a slow decision near the threshold does not move it
let lo = -0.03
let hi = 0.03
let mid = 0
let step = 0
let qv = -1
save q
while step < @STEPS@
  let mid = (lo + hi)/2
  let ramp_bl = base_bl - end_point*(abs(mid) - mid)/2
  let ramp_blb = base_blb - end_point*(abs(mid) + mid)/2
  alter @vbl[pwl] = ramp_bl
  alter @vblb[pwl] = ramp_blb
  tran 50p @STOP@n
  let qv = -1
  meas tran qv find v(q) at=@READ_AT@n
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
echo "window_mv = $&window_mv"
