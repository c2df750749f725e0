rc pulse through a subcircuit, reference file for the wrdata loader
* generates rc_pulse.txt beside it: ngspice -b rc_pulse.spice, run in this folder
.subckt rc in out
r1 in mid 500
r2 mid out 500
c1 out 0 1p
.ends
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 1n 0.1n 0.1n 5n 10n)
xrc in out rc
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata rc_pulse.txt v(vdd) v(in) v(out) v(xrc.mid)
.endc
.end
