KURAS zero: x1 cell potential with the sensor current swept down to zero

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell with its Faradaic current as a source beside Rct 100 Mohm. At zero sensor current
* the mirror's floor current flows in Rct and sets the cell-potential error.
rce ce re 1k
rs re cell 1k
rct cell faradaic 100meg
isensor cell faradaic dc 1u
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

.param vwe=1.45 bit0=0 bit1=0

* KLU solver, as in the transfer deck
.option klu

.control
set x_node = xdut.x
set case = x1_1u
save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x

* The sweep starts cold at 1 uA, which converges, and goes on only when that point is settled.
* Every point is checked, and the last one is zero.
stop after 1
dc isensor 1u -25n -50n
delete all
.include benches/op_check.sp
if drift = 0
  resume
  set case = x1_sweep
  .include benches/op_check.sp
end
if drift = 0
  let last = length(i(vsense)) - 1
  let vcell_error_mv = (v(re)[last] - v(we)[last] - v(vre_set)[last] + v(vwe_set)[last]) * 1e3
  let floor_na = i(vsense)[last] * 1e9
  echo "vcell_error_mv = $&vcell_error_mv"
  echo "floor_na = $&floor_na"
end
.endc

.end
