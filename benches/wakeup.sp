Copsa wake-up from a long power-down, released just before and just after a clk rise
.include $ROOT/benches/fixtures/macro.spice
.include $ROOT/benches/fixtures/reads_1010.spice
.param trel=44.7n
vpd pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)

* long power-down: bitlines and nbias have leaked to 0 V
.ic v(bl)=0 v(blb)=0 v(xdut.nbias)=0

.control
save vdd clk pd q expect ready bl blb xdut.nbias
set wr_singlescale
set wr_vecnames

* the release is moved with alter, since a reset loads the kit's models again; its two time points
* are the even entries of pd's pwl after the first
let base_pd = @vpd[pwl]
let moved = vector(length(base_pd))
let moved = (moved gt 0)*(moved eq 2*floor(moved/2))
let release_pd = base_pd
foreach release 44.7n 45.3n
  let release_pd = base_pd + moved*($release - base_pd[2])
  alter @vpd[pwl] = release_pd
  tran 50p 320n
  let nbias = v(xdut.nbias)
  if $release eq 44.7n
    wrdata wake_before.txt v(vdd) v(clk) v(pd) v(q) v(expect) v(ready) nbias v(bl) v(blb)
  else
    wrdata wake_after.txt v(vdd) v(clk) v(pd) v(q) v(expect) v(ready) nbias v(bl) v(blb)
  end
end
.endc
.end
