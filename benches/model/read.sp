alterparam vd = @VD@
alterparam qinit = @QINIT@
reset
@FORCE@
save xcore.outp xcore.outn "eq" sae_g op_n on_n q
tran 20p @STOP@n
wrdata @FILE@ v(xcore.outp) v(xcore.outn) v("eq") v(sae_g) v(op_n) v(on_n) v(q)
