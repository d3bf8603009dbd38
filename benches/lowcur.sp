KURAS lowcur: x1 at 10 nA

.include spice/kuras_pstat.sp

.include benches/fixture.sp

vr0 r0_src 0 0
vr1 r1_src 0 0

* Randles cell at 10 nA
rce ce re 1k
rs re cell 1k
rct cell we_cell {rct}
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45 rct=49.999meg

.control
* Rct is swept from 1 uA down to 10 nA, so the last point starts from its converged neighbour; a
* cold operating point at 10 nA does not converge at 70 C. The full-scale start must be settled
* (cell potential within 50 mV of its setting, under 1 % of the cell current in Cdl).
alterparam rct = 499.9k
reset
op
let vcell_error = abs(v(re) - v(we) - v(vre_set) + v(vwe_set))
let cdl_share = abs(i(vsense) * @rct[resistance] / (v(cell) - v(we_cell)) - 1)
let drift = (vcell_error gt 0.05) + (cdl_share gt 0.01)
if drift > 0
  echo "opfail x1_100"
else
  dc rct 499.9k 49.999meg 250k
  let last = length(i(vsense)) - 1
  let iwe = i(vsense)[last]
  let difference = i(vout)[last] - i(vsense)[last]
  let cell_error = v(re)[last] - v(we)[last] - v(vre_set)[last] + v(vwe_set)[last]
  echo "point 1 1 $&iwe $&difference $&cell_error"
end
.endc

.end
