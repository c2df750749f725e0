Copsa reads at the stated least clk high and low times, sae at its latest edge
.include $ROOT/cells/copsa_core.spice
.include $ROOT/column/copsa_column.spice
.include $ROOT/benches/fixtures/supplies.spice
.param tclk=1n thigh=4.6n tlow=4.5n tsen=4.0n period={thigh+tlow}
.csparam cs_thigh={thigh} cs_period={period}
.param d0=0.035 d1=-0.035 d2=0.01 d3=-0.01 d4=0.035 d5=-0.035

* clk high for thigh and low for tlow at half height; sae from tsen after clk rise until clk falls
vclk clk 0 pulse(0 {vdd} {tclk-50p} 100p 100p {thigh-100p} {period})
vsae sae 0 pulse(0 {vdd} {tclk+tsen-50p} 100p 100p {thigh-tsen-100p} {period})
vforce force_in 0 pwl(0 {vdd} {tclk-0.5n} {vdd} {tclk-0.4n} 0)
.include $ROOT/benches/fixtures/sense_drive.spice

* one read a cycle, each differential ramped from 0.2 ns after clk rise to 0.2 ns before sae and
* released as clk falls
vbl sbl 0 pwl(0 {vdd}
+ {tclk+0.2n} {vdd} {tclk+tsen-0.2n} {vdd-max(-d0,0)} {tclk+thigh} {vdd-max(-d0,0)} {tclk+thigh+0.1n} {vdd}
+ {tclk+period+0.2n} {vdd} {tclk+period+tsen-0.2n} {vdd-max(-d1,0)} {tclk+period+thigh} {vdd-max(-d1,0)} {tclk+period+thigh+0.1n} {vdd}
+ {tclk+2*period+0.2n} {vdd} {tclk+2*period+tsen-0.2n} {vdd-max(-d2,0)} {tclk+2*period+thigh} {vdd-max(-d2,0)} {tclk+2*period+thigh+0.1n} {vdd}
+ {tclk+3*period+0.2n} {vdd} {tclk+3*period+tsen-0.2n} {vdd-max(-d3,0)} {tclk+3*period+thigh} {vdd-max(-d3,0)} {tclk+3*period+thigh+0.1n} {vdd}
+ {tclk+4*period+0.2n} {vdd} {tclk+4*period+tsen-0.2n} {vdd-max(-d4,0)} {tclk+4*period+thigh} {vdd-max(-d4,0)} {tclk+4*period+thigh+0.1n} {vdd}
+ {tclk+5*period+0.2n} {vdd} {tclk+5*period+tsen-0.2n} {vdd-max(-d5,0)} {tclk+5*period+thigh} {vdd-max(-d5,0)} {tclk+5*period+thigh+0.1n} {vdd})
vblb sblb 0 pwl(0 {vdd}
+ {tclk+0.2n} {vdd} {tclk+tsen-0.2n} {vdd-max(d0,0)} {tclk+thigh} {vdd-max(d0,0)} {tclk+thigh+0.1n} {vdd}
+ {tclk+period+0.2n} {vdd} {tclk+period+tsen-0.2n} {vdd-max(d1,0)} {tclk+period+thigh} {vdd-max(d1,0)} {tclk+period+thigh+0.1n} {vdd}
+ {tclk+2*period+0.2n} {vdd} {tclk+2*period+tsen-0.2n} {vdd-max(d2,0)} {tclk+2*period+thigh} {vdd-max(d2,0)} {tclk+2*period+thigh+0.1n} {vdd}
+ {tclk+3*period+0.2n} {vdd} {tclk+3*period+tsen-0.2n} {vdd-max(d3,0)} {tclk+3*period+thigh} {vdd-max(d3,0)} {tclk+3*period+thigh+0.1n} {vdd}
+ {tclk+4*period+0.2n} {vdd} {tclk+4*period+tsen-0.2n} {vdd-max(d4,0)} {tclk+4*period+thigh} {vdd-max(d4,0)} {tclk+4*period+thigh+0.1n} {vdd}
+ {tclk+5*period+0.2n} {vdd} {tclk+5*period+tsen-0.2n} {vdd-max(d5,0)} {tclk+5*period+thigh} {vdd-max(d5,0)} {tclk+5*period+thigh+0.1n} {vdd})
rbl sbl bl 1k
rblb sblb blb 1k
vpd pd_bias 0 0
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddc vss copsa_column
.include $ROOT/benches/fixtures/bias_latch.spice
xcore bl blb pre_n eq nbias tail_en sae_g op_n on_n vdd vss copsa_core

.control
save vdd q
let half = 0
let errors = 0
let q_margin_v = 1e3
let qv = 0
let expect = 0
let stop = 0
let at_q = 0
let margin = 0
op
let half = v(vdd)/2
let stop = 1n + 5*cs_period + cs_thigh + 1.6n
tran 50p $&stop

* q is read 1.5 ns after each clk fall
let cycle = 0
foreach sign 1 -1 1 -1 1 -1
  let at_q = 1n + cycle*cs_period + cs_thigh + 1.5n
  let qv = -1
  meas tran qv find v(q) at=$&at_q
  let expect = $sign gt 0
  let errors = errors + ((qv gt half) ne expect)
  let margin = $sign*(qv - half)
  if margin lt q_margin_v
    let q_margin_v = margin
  end
  let cycle = cycle + 1
end
echo "errors = $&errors"
echo "q_margin_v = $&q_margin_v"
.endc
.end
