* read wordlines at tt: 0.124 ns wide at half height from 0.15 ns after clk rise, at the cell supply's
* level with 50 ps edges, set without mismatch for about 45 mV at sense enable
.subckt column_small_wordline wl0 wl1 vss width=0.124n
vwl0 wl0 vss pwl(0 0 {tclk+0.125n} 0 {tclk+0.175n} {vddc} {tclk+0.125n+width} {vddc} {tclk+0.175n+width} 0)
vwl1 wl1 vss pwl(0 0 {tclk+2*period+0.125n} 0 {tclk+2*period+0.175n} {vddc} {tclk+2*period+0.125n+width} {vddc} {tclk+2*period+0.175n+width} 0)
.ends column_small_wordline
