Copsa model bench: reads through the extracted sense path for the real-number model
.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/fixtures/imposed_read.spice
xcore bl blb pre_n eq nbias tail_en sae_g op_n on_n vdd vss copsa_core

* output latch preset, so that every read moves q
.param qinit=0
.ic v(xsr.state)={qinit*vdd} v(xsr.statb)={(1-qinit)*vdd}

.control
* eq is an operator of the control language, so its node is written "eq" here
set wr_singlescale
set wr_vecnames
option numdgt=8
let half = @HALF@

* reads set the end of the bitline ramps with alter, since a reset loads the kit's models again; the
* vectors are made before the first analysis, so that every analysis's plot reaches them
let base_bl = @vbl[pwl]
let base_blb = @vblb[pwl]
let end_point = vector(length(base_bl)) eq (length(base_bl) - 1)
let ramp_bl = base_bl
let ramp_blb = base_blb
let vdv = 0
@BODY@
.endc
.end
