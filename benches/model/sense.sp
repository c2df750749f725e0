Copsa model bench: reads through the extracted sense path for the real-number model
.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/fixtures/imposed_read.spice
xcore bl blb pre_n eq nbias tail_en pbias source_off sae_g op_n on_n vdd vss copsa_core

* output latch preset, so that every read moves q
.param qinit=0
.ic v(xsr.state)={qinit*vdd} v(xsr.statb)={(1-qinit)*vdd}

.control
* eq is an operator of the control language, so its node is written "eq" here
set wr_singlescale
set wr_vecnames
option numdgt=8
let half = @HALF@
@BODY@
.endc
.end
