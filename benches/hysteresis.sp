Copsa preamplifier trip points from a slow sweep up and down
.include $ROOT/benches/fixtures/blocks.spice
.control
* 40 mV in 2 us each way. The input network and the preamplifier lag the ramp by about 1.4 ns,
* which moves each trip point by about 0.03 mV in the direction of the sweep.
* Points are at most 1 ns, so 0.02 mV, apart. The latch stays in reset as the preamplifier's load.
save vdd vdiff#branch outp outn dbl sbl
alterparam span = 0.02
alterparam saeon = 0
reset
tran 1n 4.1u 0 1n
let out = v(outp) - v(outn)
let input = v(dbl) - v(sbl)
meas tran t_up when out=0 rise=1 td=0.1u
meas tran t_down when out=0 fall=1 td=2.1u
meas tran up find input at=t_up
meas tran down find input at=t_down
let trip_up_mv = 1000*up
let trip_down_mv = 1000*down
let hysteresis_mv = abs(trip_up_mv - trip_down_mv)
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
