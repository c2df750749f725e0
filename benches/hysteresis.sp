Copsa preamplifier trip points from a slow sweep up and down
.include $ROOT/benches/fixtures/blocks.spice
.control
* The trip points are taken on a sweep of 20 mV/us, at which the input network and the preamplifier
* lag by about 1.4 ns and move each one by about 0.03 mV in the direction of the sweep. Points are at
* most 1 ns, so 0.02 mV, apart. A fast sweep finds each trip point first, and the slow sweep then
* covers only a window that starts 2 mV ahead of it, reached by fast ramps. A latching preamplifier
* trips several mV late on the fast sweep, so a trip outside its window is looked for again in one
* that starts 10 mV ahead, and then on the whole slow sweep of plus and minus 20 mV.
* The latch stays in reset as the preamplifier's load.
save vdd outp outn dbl sbl
let span = 0.02
let slow = 0.02/1u
let fast = 0.4m/1n
let below = 2m
let beyond = 0.5m
let guard = 10n
let up = 0
let down = 0
let window = 0
let stop = 0
let rise_from = 0
let fall_from = 0
let attempt = 0
op

* sources are changed with alter, since a reset loads the kit's models again
let base_sae = @vsae[pwl]
let sae_off = base_sae*(vector(length(base_sae)) ne (length(base_sae) - 1))
alter @vsae[pwl] = sae_off

* fast sweep
let window = 0*vector(12)
let window[2] = 10n
let window[3] = -span
let window[4] = 30n
let window[5] = -span
let window[6] = 130n
let window[7] = span
let window[8] = 150n
let window[9] = span
let window[10] = 250n
let window[11] = -span
alter @vdiff[pwl] = window
tran 1n 260n 0 1n
let out = v(outp) - v(outn)
let input = v(dbl) - v(sbl)
meas tran t_up when out=0 rise=1 td=30n
meas tran t_down when out=0 fall=1 td=150n
meas tran up_fast find input at=t_up
meas tran down_fast find input at=t_down
let up = up_fast
let down = down_fast

* slow windows around the trip points
while attempt < 2
  let window = 0*vector(20)
  let window[2] = 10n
  let window[3] = -span
  let window[4] = 30n
  let window[5] = -span
  let window[6] = window[4] + 1n + abs(up - below + span)/fast
  let window[7] = up - below
  let window[8] = window[6] + (below + beyond)/slow
  let window[9] = up + beyond
  let window[10] = window[8] + 1n + abs(span - up - beyond)/fast
  let window[11] = span
  let window[12] = window[10] + 20n
  let window[13] = span
  let window[14] = window[12] + 1n + abs(span - down - below)/fast
  let window[15] = down + below
  let window[16] = window[14] + (below + beyond)/slow
  let window[17] = down - beyond
  let window[18] = window[16] + 1n + abs(down - beyond + span)/fast
  let window[19] = -span
  let stop = window[18] + 1n
  let rise_from = window[4]
  let fall_from = window[10]
  alter @vdiff[pwl] = window
  tran 1n $&stop 0 1n
  let out = v(outp) - v(outn)
  let input = v(dbl) - v(sbl)
  let t_up = -1
  let t_down = -1
  meas tran t_up when out=0 rise=1 td=$&rise_from
  meas tran t_down when out=0 fall=1 td=$&fall_from
  let inside_up = (t_up gt window[6] + guard) and (t_up lt window[8])
  let inside_down = (t_down gt window[14] + guard) and (t_down lt window[16])
  if inside_up and inside_down
    let attempt = 3
  else
    let below = 10m
    let attempt = attempt + 1
  end
end

* whole slow sweep
if attempt eq 2
  let window = 0*vector(8)
  let window[2] = 0.1u
  let window[3] = -span
  let window[4] = 2.1u
  let window[5] = span
  let window[6] = 4.1u
  let window[7] = -span
  alter @vdiff[pwl] = window
  tran 1n 4.1u 0 1n
  let out = v(outp) - v(outn)
  let input = v(dbl) - v(sbl)
  let t_up = -1
  let t_down = -1
  meas tran t_up when out=0 rise=1 td=0.1u
  meas tran t_down when out=0 fall=1 td=2.1u
end

* a failed measurement keeps its old value, so a trip point still missing here fails the run
if t_up lt 0 or t_down lt 0
  echo "error: no trip point on the slow sweep"
  quit 1
end
meas tran trip_up find input at=t_up
meas tran trip_down find input at=t_down
let trip_up_mv = 1000*trip_up
let trip_down_mv = 1000*trip_down
let hysteresis_mv = abs(trip_up_mv - trip_down_mv)
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
