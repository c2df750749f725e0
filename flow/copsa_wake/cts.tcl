# clkn_g drives the precharge and evaluate gates besides gclk's or, and those are kit cells
# that the tree builder must not rewire, so the tree is built on gclk alone
set_cts_config -skip_nets {clkn_g evaluate}
