alterparam vd = @VD@
reset
save xcore.outp xcore.outn "eq"
tran 20p @STOP@n
wrdata @FILE@ v(xcore.outp) v(xcore.outn) v("eq")
