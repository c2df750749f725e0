Copsa sense delay at a 35 mV bitline differential, both polarities
.include $ROOT/benches/fixtures/macro.spice
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* every cell unselected
vreq0 req0 0 0
vreq1 req1 0 0
vreq2 req2 0 0
vreq3 req3 0 0
vreq4 req4 0 0
vreq5 req5 0 0
vreq6 req6 0 0
vreq7 req7 0 0
vreq8 req8 0 0
vreq9 req9 0 0
vreq10 req10 0 0
vreq11 req11 0 0
vreq12 req12 0 0
vreq13 req13 0 0
vreq14 req14 0 0
vreq15 req15 0 0
vwr1 wr1 0 0
vwr0 wr0 0 0

* differential through 1 kohm, ramped over the wordline window: -35 mV in the cycle from 55 ns,
* +35 mV from 65 ns, -35 mV from 75 ns
vbl sbl 0 pwl(0 {vdd} 55.2n {vdd} 58.5n {vdd-0.035} 60n {vdd-0.035} 60.1n {vdd}
+ 75.2n {vdd} 78.5n {vdd-0.035} 80n {vdd-0.035} 80.1n {vdd})
vblb sblb 0 pwl(0 {vdd} 65.2n {vdd} 68.5n {vdd-0.035} 70n {vdd-0.035} 70.1n {vdd})
rbl sbl bl 1k
rblb sblb blb 1k

.control
save vdd sae q
tran 20p 86n
let half = v(vdd)[0]/2
meas tran sae_one when v(sae)=$&half rise=1 td=65n
meas tran q_one when v(q)=$&half rise=1 td=65n
meas tran sae_zero when v(sae)=$&half rise=1 td=75n
meas tran q_zero when v(q)=$&half fall=1 td=75n
let rise_ns = 1e9*(q_one - sae_one)
let fall_ns = 1e9*(q_zero - sae_zero)
let sense_delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "sense_delay_ns = $&sense_delay_ns"
.endc
.end
