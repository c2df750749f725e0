let vdv = @VD@
let ramp_bl = base_bl - end_point*(abs(vdv) - vdv)/2
let ramp_blb = base_blb - end_point*(abs(vdv) + vdv)/2
alter @vbl[pwl] = ramp_bl
alter @vblb[pwl] = ramp_blb
tran 20p @STOP@n
wrdata @FILE@ v(xcore.outp) v(xcore.outn) v("eq")
