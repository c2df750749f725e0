* clk held high, so that slow decisions finish and their delays can be fitted
alterparam thigh = 100n

* preamplifier over the ramp, sense enable held low
alterparam saeon = 0
@PREAMP_RUNS@
* latch and output latch, sense enable on
alterparam saeon = 1
@READ_RUNS@
