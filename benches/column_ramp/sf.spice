* read wordlines at sf: high from 0.2 ns after clk rise until 0.2 ns before sae's earliest edge, with
* 50 ps edges, at a level set without mismatch for about 35 mV at sense enable
.subckt column_ramp_wordline wl0 wl1 vss level=0.689
vwl0 wl0 vss pwl(0 0 {tclk+0.2n} 0 {tclk+0.25n} {level} {tclk+tsen-0.25n} {level} {tclk+tsen-0.2n} 0)
vwl1 wl1 vss pwl(0 0 {tclk+2*period+0.2n} 0 {tclk+2*period+0.25n} {level} {tclk+2*period+tsen-0.25n} {level} {tclk+2*period+tsen-0.2n} 0)
.ends column_ramp_wordline
