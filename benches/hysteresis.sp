Copsa preamplifier trip points from dc sweeps up and down
.include $ROOT/benches/fixtures/sense.spice
.control
save vdd xcore.outp xcore.outn
let vddv = 0
let trip_up_mv = 0
let trip_down_mv = 0
let start = 0
op
let vddv = v(vdd)
alterparam clk0 = $&vddv
reset

* sweeps in 0.25 mV steps, each point starting from the last, so a latching preamplifier keeps its
* branch up to its fold; then 0.02 mV steps across the step that holds the crossing, in the same direction
dc vdiff -0.02 0.02 2.5e-4
let out = v(xcore.outp) - v(xcore.outn)
meas dc coarse when out=0 cross=1
let start = coarse - 2.5e-4
let stop = coarse + 2.5e-4
dc vdiff $&start $&stop 2e-5
let out = v(xcore.outp) - v(xcore.outn)
meas dc fine when out=0 cross=1
let trip_up_mv = 1000*fine

dc vdiff 0.02 -0.02 -2.5e-4
let out = v(xcore.outp) - v(xcore.outn)
meas dc coarse when out=0 cross=1
let start = coarse + 2.5e-4
let stop = coarse - 2.5e-4
dc vdiff $&start $&stop -2e-5
let out = v(xcore.outp) - v(xcore.outn)
meas dc fine when out=0 cross=1
let trip_down_mv = 1000*fine

let hysteresis_mv = abs(trip_up_mv - trip_down_mv)
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
