Copsa supply current reading alternating data at 100 MHz
.include $ROOT/benches/fixtures/macro.spice
.include $ROOT/benches/fixtures/reads_1010.spice
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

.control
save vdd#branch vbl_col#branch vblb_col#branch vdd clk q expect ready
tran 20p 250n
meas tran iavg avg vdd#branch from=85n to=245n
let idd_ua = -1e6*iavg
echo "idd_ua = $&idd_ua"

* the charge that the cells take from the bitlines, which the precharge puts back from vdd
let icol = vbl_col#branch + vblb_col#branch
meas tran irestore avg icol from=85n to=245n
let restore_ua = 1e6*irestore
echo "restore_ua = $&restore_ua"

let check = ready
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(vdd) v(clk) v(q) v(expect) check
.endc
.end
