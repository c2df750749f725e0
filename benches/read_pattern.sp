Copsa read path: 1010 and 0101 written into the column and read back at 100 MHz
.include $ROOT/benches/fixtures/macro.spice
.include $ROOT/benches/stimulus/read_pattern.spice
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
.control
save vdd clk q ready expect check
run
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(vdd) v(clk) v(q) v(expect) v(check)
.endc
.end
