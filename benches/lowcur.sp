KURAS lowcur: x1 at 10 nA

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell at 10 nA
rce ce re 1k
rs re cell 1k
rct cell faradaic {rct}
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

.param vwe=1.45 bit0=0 bit1=0 rct=499k

* KLU: the same figure as the default solver in less time (see the transfer deck)
.option klu

.control
set x_node = xdut.x
set case = x1_1
save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch

* Rct is swept from 1 uA down to 10 nA in 18 steps, so the last point starts from its converged
* neighbour. A cold op at 10 nA does not converge at 70 C. The sweep goes on past its first point
* only when that is settled.
let rstep = (49.999e6 - 499e3) / 18
let rstop = 49.999e6 + rstep / 2
stop after 1
dc rct 499k $&rstop $&rstep
delete all
.include benches/op_check.sp
if drift = 0
  resume
  set case = x1_sweep
  .include benches/op_check.sp
end
if drift = 0
  let last = length(i(vsense)) - 1
  let iwe = i(vsense)[last]
  let difference = i(vout)[last] - i(vsense)[last]
  let cell_error = v(re)[last] - v(we)[last] - v(vre_set)[last] + v(vwe_set)[last]
  echo "point 1 1 $&iwe $&difference $&cell_error"
end
.endc

.end
