Copsa nbias at the preamplifier tail's gate in 100 MHz steady state, tail gated against held on
.include $ROOT/cells/copsa_core.spice
.include $ROOT/column/copsa_column.spice
.include $ROOT/benches/fixtures/supplies.spice
.param vd=0.01 ton=2n held=0

* clk at 100 MHz from 1 ns, sae at its earliest edge 3.4 ns after each clk rise and falling with clk
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vsae sae 0 pulse(0 {vdd} 4.4n 100p 100p 1.5n 10n)
vforce force_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

* tail_en falls with clk and rises ton after clk falls. This stands in for copsa_release's output;
* held=1 keeps the tail on throughout for the static reference.
vtailen tail_en_src 0 pulse({vdd} {vdd*held} 6n 100p 100p {ton-100p} 10n)

* clock phases and tail_en through kit gates, as in copsa_wake
xdgate clk vbench vss vss vbench vbench clkn_g sky130_fd_sc_hd__nand2_1
xdpre clkn_g vbench vss vss vbench vbench pre_n sky130_fd_sc_hd__nand2_2
xdeqin clkn_g vss vss vbench vbench eqd0 sky130_fd_sc_hd__inv_1
xdeqd1 eqd0 vss vss vbench vbench eqd1 sky130_fd_sc_hd__dlygate4sd3_1
xdeqd2 eqd1 vss vss vbench vbench eqd2 sky130_fd_sc_hd__dlygate4sd3_1
xdeqd3 eqd2 vss vss vbench vbench eqd3 sky130_fd_sc_hd__dlymetal6s6s_1
xdeq eqd0 eqd3 vss vss vbench vbench release sky130_fd_sc_hd__nand2_1
xdsae sae vss vss vbench vbench sae_g sky130_fd_sc_hd__buf_4
xdforce force_in vss vss vbench vbench force sky130_fd_sc_hd__buf_1
xdtailen tail_en_src vss vss vbench vbench tail_en sky130_fd_sc_hd__buf_2

* reads of plus and minus vd in turn, ramped from 0.2 ns after clk rise to 0.2 ns before sae
vbl sbl 0 pulse({vdd} {vdd-vd} 1.2n 3n 100p 1.9n 20n)
vblb sblb 0 pulse({vdd} {vdd-vd} 11.2n 3n 100p 1.9n 20n)
rbl sbl bl 1k
rblb sblb blb 1k
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc vss copsa_column

* sense path, bias and output latch
vpd pd_bias 0 0
xbias iref nbias bias_ok pd_bias vdd vss copsa_bias
cwnbias nbias vss 10f
xcore bl blb pre_n release nbias tail_en sae_g op_n on_n vdd vss copsa_core
xsr op_n on_n force q vdd vss copsa_srlatch

.control
save vdd nbias release xcore.outp xcore.outn
let nbias_error_pct = 0
let outcm_error_mv = 0
let gain_tsae_vv = 1e3
let held_gain_tsae_vv = 0
let t_rise = 0
let t_sae = 0
let t_prev = 0
let t_end = 0
let n_last = 0
let rel_time = 0
let static_release = 0
let static_sae = 0
let static_cm = 0
let err_release = 0
let err_sae = 0
let cm_err = 0
let gain = 0
let vddv = 0
op
let vddv = v(vdd)

* nbias repeats from cycle to cycle within 0.1 mV from the third cycle on, so the fifth is judged
let n_last = 4
let t_rise = 1n + 10n*n_last
let t_sae = t_rise + 3.45n
let t_prev = t_sae - 10n
let t_end = t_rise + 3.5n

* static reference, tail held on
alterparam held = 1
reset
tran 20p $&t_end
let out = v(xcore.outp) - v(xcore.outn)
let cm = (v(xcore.outp) + v(xcore.outn))/2
meas tran t_release when v(release)=$&vddv/2 fall=last
let rel_time = t_release
meas tran nb_release find v(nbias) at=$&rel_time
meas tran nb_sae find v(nbias) at=$&t_sae
meas tran cm_rise find cm at=$&t_rise
meas tran out_last find out at=$&t_sae
meas tran out_prev find out at=$&t_prev
let static_release = nb_release
let static_sae = nb_sae
let static_cm = cm_rise
let held_gain_tsae_vv = abs(out_last - out_prev)/(2*0.01)

* tail gated, back on at the nominal and the latest turn-on after clk falls
alterparam held = 0
foreach turn_on 2n 2.5n
  alterparam ton = $turn_on
  reset
  tran 20p $&t_end
  let out = v(xcore.outp) - v(xcore.outn)
  let cm = (v(xcore.outp) + v(xcore.outn))/2
  meas tran nb_release find v(nbias) at=$&rel_time
  meas tran nb_sae find v(nbias) at=$&t_sae
  meas tran cm_rise find cm at=$&t_rise
  meas tran out_last find out at=$&t_sae
  meas tran out_prev find out at=$&t_prev
  let err_release = 100*abs(nb_release - static_release)/static_release
  let err_sae = 100*abs(nb_sae - static_sae)/static_sae
  let cm_err = 1000*abs(cm_rise - static_cm)
  let gain = abs(out_last - out_prev)/(2*0.01)
  if err_release gt nbias_error_pct
    let nbias_error_pct = err_release
  end
  if err_sae gt nbias_error_pct
    let nbias_error_pct = err_sae
  end
  if cm_err gt outcm_error_mv
    let outcm_error_mv = cm_err
  end
  if gain lt gain_tsae_vv
    let gain_tsae_vv = gain
  end
  echo "ton $turn_on: nbias $&nb_release $&nb_sae against $&static_release $&static_sae"
end

echo "nbias_error_pct = $&nbias_error_pct"
echo "outcm_error_mv = $&outcm_error_mv"
echo "gain_tsae_vv = $&gain_tsae_vv"
echo "held_gain_tsae_vv = $&held_gain_tsae_vv"
.endc
.end
