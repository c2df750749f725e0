Copsa supply current reading alternating data at 100 MHz
.include $ROOT/benches/fixtures/macro.spice
.include $ROOT/benches/fixtures/reads_1010.spice
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

.control
save vdd#branch vdd clk q expect ready
tran 20p 250n
meas tran iavg avg vdd#branch from=85n to=245n
let idd_ua = -1e6*iavg
echo "idd_ua = $&idd_ua"
let check = ready
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(vdd) v(clk) v(q) v(expect) check
.endc
.end
