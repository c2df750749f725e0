Copsa preamplifier gain with the latch as load
.include $ROOT/benches/fixtures/blocks.spice

* differential test current into the outputs, for their capacitance
.param acout=0
iinjp 0 outp dc 0 ac {acout}
iinjn 0 outn dc 0 ac {acout} 180
.control
save vdd outp outn bl blb sbl sblb
let vddv = 0
let gain_vv = 0
let vds_margin_v = 0
let outcm_v = 0
let tail_ua = 0
let tau_ns = 0
let eq_kohm = 0
let gain_dc_vv = 0
let g0 = 0
let cin_diff_ff = 0
let cin_cm_ff = 0
let cout_p_ff = 0
let cout_n_ff = 0
let gm_in_us = 0
let gm_over_c_per_ns = 0
let half = 0
let vdv = 0
let vds_margin_decision_v = 1
let decision_ns = 0
let t_sae = -1
let t_decide = -1
let least = 1
let vdsat1 = 0
let vdsat2 = 0
let base_clk = 0
let held = 0
let clk_high = 0
let base_bl = 0
let base_blb = 0
let end_point = 0
let ramp_bl = 0
let ramp_blb = 0
op
let vddv = v(vdd)

* sources are changed with alter, since a reset loads the kit's models again; clk0 is held in the odd
* entries of clk's pwl that are zero
let base_clk = @vclk[pwl]
let held = vector(length(base_clk))
let held = (base_clk eq 0)*(held - 2*floor(held/2))
let base_bl = @vbl[pwl]
let base_blb = @vblb[pwl]
let end_point = vector(length(base_bl)) eq (length(base_bl) - 1)

* evaluation phase held: clk high, equaliser and precharge off
let clk_high = base_clk + held*vddv
alter @vclk[pwl] = clk_high
save all
op
let vdsat1 = @m.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat2 = @m.xamp.xin2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vds_margin_v = min(@m.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[vds] - vdsat1, @m.xamp.xin2.msky130_fd_pr__nfet_g5v0d10v5[vds] - vdsat2)
let outcm_v = (v(outp) + v(outn))/2
let tail_ua = 1e6*@m.xamp.xtail.msky130_fd_pr__nfet_01v8[id]
let gm_in_us = 1e6*@m.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[gm]
dc vdiff -1m 1m 1m
let out = v(outp) - v(outn)
let gain_dc_vv = (out[2] - out[0])/2m
ac lin 1 1k 1k
let gain_vv = mag(v(outp) - v(outn))/mag(v(bl) - v(blb))
ac dec 20 1meg 10g
let gac = mag(v(outp) - v(outn))/mag(v(bl) - v(blb))
let g0 = gac[0]
meas ac f3db when gac=$&g0/1.41421 fall=1
let tau_ns = 1e9/(2*3.14159265*f3db)

* bitline loading at 10 MHz, through the 1 kohm sources, column included
ac lin 1 10meg 10meg
let cin_diff_ff = 1e15*imag((v(sbl) - v(bl))/1k/v(bl))/(2*3.14159265*10meg)
alter @vblb[acphase] = 0
ac lin 1 10meg 10meg
let cin_cm_ff = 1e15*imag((v(sbl) - v(bl))/1k/v(bl))/(2*3.14159265*10meg)

* output capacitance in differential mode at 100 MHz, above the output pole, from the test current
* with the bitlines' own sources silent
alterparam acout = 1
reset
alter @vbl[acmag] = 0
alter @vblb[acmag] = 0
ac lin 1 100meg 100meg
let cout_p_ff = 1e15*imag(1/v(outp))/(2*3.14159265*100meg)
let cout_n_ff = -1e15*imag(1/v(outn))/(2*3.14159265*100meg)
let gm_over_c_per_ns = 1e-9*gm_in_us*1e-6/(1e-15*max(cout_p_ff, cout_n_ff))
alterparam acout = 0

* equaliser on: clk low
alter @vclk[pwl] = base_clk
op
let eq_kohm = 1e-3/@m.xamp.xeq.msky130_fd_pr__nfet_03v3_nvt[gds]

* input pair headroom through the latch's decision: reads of plus and minus 10 mV with sae at its
* earliest edge, least from sae_g's rise until the first latch output crosses half the supply, since
* sae_g's rise pulls the outputs down in common mode. Device quantities are not saved in a transient
* here, so vds comes from the nodes and vdsat is held at its value in the evaluation phase.
delete all
save sae_g op_n on_n outp outn xamp.tail
let half = vddv/2
foreach polarity 1 -1
  let vdv = 0.01*$polarity
  let ramp_bl = base_bl - end_point*(abs(vdv) - vdv)/2
  let ramp_blb = base_blb - end_point*(abs(vdv) + vdv)/2
  alter @vbl[pwl] = ramp_bl
  alter @vblb[pwl] = ramp_blb
  tran 50p 5.5n
  let m1 = v(outn) - v(xamp.tail) - vdsat1
  let m2 = v(outp) - v(xamp.tail) - vdsat2
  let margin = (m1 + m2 - abs(m1 - m2))/2
  let lowest = (v(op_n) + v(on_n) - abs(v(op_n) - v(on_n)))/2
  let t_sae = -1
  let t_decide = -1
  let least = 1
  meas tran t_sae when v(sae_g)=$&half rise=1
  meas tran t_decide when lowest=$&half fall=1 td=$&t_sae
  if t_sae lt 0
    echo "error: sae_g never rises"
    quit 1
  end
* a sample whose offset nearly cancels the read decides late, and its margin is taken to the run's end
  if t_decide lt t_sae
    let t_decide = 5.5n
  end
  meas tran least min margin from=$&t_sae to=$&t_decide
  if least lt vds_margin_decision_v
    let vds_margin_decision_v = least
  end
  if 1e9*(t_decide - t_sae) gt decision_ns
    let decision_ns = 1e9*(t_decide - t_sae)
  end
end

echo "gain_vv = $&gain_vv"
echo "gain_dc_vv = $&gain_dc_vv"
echo "vds_margin_v = $&vds_margin_v"
echo "vds_margin_decision_v = $&vds_margin_decision_v"
echo "decision_ns = $&decision_ns"
echo "outcm_v = $&outcm_v"
echo "tail_ua = $&tail_ua"
echo "tau_ns = $&tau_ns"
echo "cout_p_ff = $&cout_p_ff"
echo "cout_n_ff = $&cout_n_ff"
echo "gm_in_us = $&gm_in_us"
echo "gm_over_c_per_ns = $&gm_over_c_per_ns"
echo "eq_kohm = $&eq_kohm"
echo "cin_diff_ff = $&cin_diff_ff"
echo "cin_cm_ff = $&cin_cm_ff"
.endc
.end
