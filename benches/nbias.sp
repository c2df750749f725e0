Copsa nbias and the release delay in 100 MHz steady state against their static values
.include $ROOT/cells/copsa_core.spice
.include $ROOT/column/copsa_column.spice
.include $ROOT/benches/fixtures/supplies.spice
.param vd=0.01

* clk at 100 MHz from 1 ns, sae at its earliest edge 3.4 ns after each clk rise and falling with clk
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vsae sae 0 pulse(0 {vdd} 4.4n 100p 100p 1.5n 10n)
vforce force_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
.include $ROOT/benches/fixtures/sense_drive.spice

* reads of plus and minus vd in turn, ramped from 0.2 ns after clk rise to 0.2 ns before sae
vbl sbl 0 pulse({vdd} {vdd-vd} 1.2n 3n 100p 1.9n 20n)
vblb sblb 0 pulse({vdd} {vdd-vd} 11.2n 3n 100p 1.9n 20n)
rbl sbl bl 1k
rblb sblb blb 1k
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc vss copsa_column

* sense path, bias and output latch
vpd pd_bias 0 0
.include $ROOT/benches/fixtures/bias_latch.spice
xcore bl blb pre_n eq nbias tail_en sae_g op_n on_n vdd vss copsa_core

.control
save vdd clk nbias eq xcore.outp xcore.outn
let nbias_error_pct = 0
let release_error_pct = 0
let outcm_error_mv = 0
let gain_tsae_vv = 0
let static_nbias = 0
let vddv = 0
let half = 0
let t_rise = 0
let t_sae = 0
let t_prev = 0
let t_end = 0

* static values: the operating point with the tail on, before the first clk rise
op
let vddv = v(vdd)
let half = vddv/2
let static_nbias = v(nbias)

* nbias repeats from cycle to cycle within 0.1 mV from the third cycle on, so the fifth is judged
let t_rise = 41n
let t_sae = t_rise + 3.45n
let t_prev = t_sae - 10n
let t_end = t_rise + 3.5n
tran 20p $&t_end
let out = v(xcore.outp) - v(xcore.outn)
let cm = (v(xcore.outp) + v(xcore.outn))/2
meas tran clk_first when v(clk)=$&half rise=1
meas tran eq_first when v(eq)=$&half fall=1
meas tran clk_last when v(clk)=$&half rise=last
meas tran eq_last when v(eq)=$&half fall=last
meas tran cm_first find cm at=1n
meas tran cm_last find cm at=$&t_rise
meas tran nb_release find v(nbias) at=eq_last
meas tran nb_sae find v(nbias) at=$&t_sae
meas tran out_last find out at=$&t_sae
meas tran out_prev find out at=$&t_prev
let release_first_ns = 1e9*(eq_first - clk_first)
let release_last_ns = 1e9*(eq_last - clk_last)
let release_error_pct = 100*abs(release_last_ns - release_first_ns)/release_first_ns
let nbias_error_pct = 100*max(abs(nb_release - static_nbias), abs(nb_sae - static_nbias))/static_nbias
let outcm_error_mv = 1000*abs(cm_last - cm_first)
let gain_tsae_vv = abs(out_last - out_prev)/(2*0.01)

echo "static_nbias_v = $&static_nbias"
echo "release_first_ns = $&release_first_ns"
echo "release_last_ns = $&release_last_ns"
echo "nbias_error_pct = $&nbias_error_pct"
echo "release_error_pct = $&release_error_pct"
echo "outcm_error_mv = $&outcm_error_mv"
echo "gain_tsae_vv = $&gain_tsae_vv"
.endc
.end
