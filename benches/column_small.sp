Copsa reads of a small cell signal on the test column with floating bitlines, short wordline pulses
.include $ROOT/benches/fixtures/column_small.spice
xwordline wl0_src wl1_src vss column_small_wordline
.control
save vdd clk sae sae_g "eq" q expect bl blb xcore.outp xcore.outn xcore.xamp_tail op_n on_n wl0 wl1
save @m.xrep1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xrep2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 20p 27.6n
let vdsat_bl = @m.xrep1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_blb = @m.xrep2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let outp = v(xcore.outp)
let outn = v(xcore.outn)
let tail = v(xcore.xamp_tail)
set wr_singlescale
set wr_vecnames
wrdata column_small.txt v(vdd) v(clk) v(sae) v(sae_g) v("eq") v(q) v(expect) v(bl) v(blb) outp outn tail v(op_n) v(on_n) v(wl0) v(wl1) vdsat_bl vdsat_blb
.endc
.end
