KURAS lowcur: x1 at 10 nA

.include spice/kuras_pstat.sp

.include benches/fixture.sp

vr0 r0_src 0 0
vr1 r1_src 0 0

* Randles cell at 10 nA
rce ce re 1k
rs re cell 1k
rct cell we_cell 49.999meg
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45

.control
* An operating point that is not a settled one (cell potential more than 50 mV off its setting,
* or more than 1 % of the cell current in Cdl) is reported as opfail.
op
let vcell_error = abs(v(re) - v(we) - v(vre_set) + v(vwe_set))
let cdl_share = abs(i(vsense) * @rct[resistance] / (v(cell) - v(we_cell)) - 1)
let drift = (vcell_error gt 0.05) + (cdl_share gt 0.01)
if drift > 0
  echo "opfail x1_1"
end
let iwe = i(vsense)
let difference = i(vout) - i(vsense)
let cell_error = v(re) - v(we) - v(vre_set) + v(vwe_set)
echo "point 1 1 $&iwe $&difference $&cell_error"
.endc

.end
