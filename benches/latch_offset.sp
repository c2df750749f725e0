Copsa latch alone: input offset by bisection of clocked decisions
.include $ROOT/benches/budget/latch_alone.spice
.control
let vcm_v = 0
let lo = -0.04
let hi = 0.04
let mid = 0
let step = 0
let dec = 0
op
let vcm_v = (v(cmp) + v(cmn))/2
alterparam vcm = $&vcm_v
save op_n on_n

* the decision is the sign of on_n - op_n 1.2 ns after sense enable, which needs no threshold
while step < 15
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 20p 2.2n
  let decision = v(on_n) - v(op_n)
  let dec = decision[length(decision) - 1]
  if dec gt 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let latch_offset_mv = 1000*(lo + hi)/2
let resolution_mv = 1000*(hi - lo)
echo "latch_offset_mv = $&latch_offset_mv"
echo "resolution_mv = $&resolution_mv"
echo "vcm_v = $&vcm_v"
.endc
.end
