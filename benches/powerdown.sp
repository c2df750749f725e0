Copsa supply current in power-down with clk and sae running at 100 MHz
.include $ROOT/benches/fixtures/macro.spice
.include $ROOT/benches/fixtures/reads_1010.spice
vpd pd_src 0 {vdd}

* long power-down: bitlines and nbias have leaked to 0 V
.ic v(bl)=0 v(blb)=0 v(xdut.nbias)=0

.control
save vdd#branch
tran 20p 300n
meas tran iavg avg vdd#branch from=200n to=300n
let ipd_ua = -1e6*iavg
echo "ipd_ua = $&ipd_ua"
.endc
.end
