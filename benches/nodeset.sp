KURAS nodeset source: one range at 100 % of full scale, Rs 100 ohm, Cdl 1 nF, cold operating point
* kuras.nodesets writes the kit's corner, the netlists and the range bits above this deck, runs it
* once for each range and turns the node voltages into the benches' nodesets.
.include benches/supplies.sp
.include benches/fixture.sp
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}
rce ce re 100
rs re cell 100
rct cell faradaic {0.5 / full - 100}
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0
xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
.param vwe=1.45

.control
set x_node = xdut.x
set case = nodeset
op
.include benches/op_check.sp
* An unsettled point is still written, as a guess only: every bench checks its own op, and a
* planted fault that breaks one range must still reach the bench that catches it.
wrnodev nodes.ic
if drift > 0
  echo "nodeset source not settled"
end
.endc
.end
