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

* differential through 1 kohm, ramped from 0.2 ns after clk rise until 0.2 ns before the earliest
* sae: -35 mV in the cycle from 95 ns, +35 mV from 105 ns, -35 mV from 115 ns, after ready
vbl sbl 0 pwl(0 {vdd} 95.2n {vdd} 98.2n {vdd-0.035} 100n {vdd-0.035} 100.1n {vdd}
+ 115.2n {vdd} 118.2n {vdd-0.035} 120n {vdd-0.035} 120.1n {vdd})
vblb sblb 0 pwl(0 {vdd} 105.2n {vdd} 108.2n {vdd-0.035} 110n {vdd-0.035} 110.1n {vdd})
rbl sbl bl 1k
rblb sblb blb 1k

.control
save vdd sae q
alterparam tsen = 3.4n
reset
tran 20p 126n
let half = v(vdd)[0]/2
meas tran sae_one when v(sae)=$&half rise=1 td=105n
meas tran q_one when v(q)=$&half rise=1 td=105n
meas tran sae_zero when v(sae)=$&half rise=1 td=115n
meas tran q_zero when v(q)=$&half fall=1 td=115n
let rise_ns = 1e9*(q_one - sae_one)
let fall_ns = 1e9*(q_zero - sae_zero)
let sense_delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "sense_delay_ns = $&sense_delay_ns"
.endc
.end
