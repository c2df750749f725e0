* clk held high, so that slow decisions finish and their delays can be fitted
alterparam thigh = 100n

* preamplifier over the ramp, sense enable held low
alterparam saeon = 0
reset
save xcore.outp xcore.outn "eq"
@PREAMP_RUNS@
* latch and output latch, sense enable on; reads of a 1 start from q = 0
alterparam saeon = 1
alterparam qinit = 0
reset
save xcore.outp xcore.outn "eq" sae_g op_n on_n q
@ONE_RUNS@
* reads of a 0 start from q = 1, which force would clear, so force stays low
alterparam qinit = 1
reset
alter @vforce[pwl] = [ 0 0 1e-9 0 ]
save xcore.outp xcore.outn "eq" sae_g op_n on_n q
@ZERO_RUNS@
