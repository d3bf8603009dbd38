KURAS iq: supply current with no sensor current, from a transient

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell with its Faradaic current as a source: 1 uA, where the op converges, then a ramp to
* none from 0.1 to 0.12 ms. Rct is left open, so no sensor current flows at all.
rce ce re 1k
rs re cell 1k
isensor cell faradaic pwl(0 1u 0.1m 1u 0.12m 0)
vfaradaic faradaic we_cell 0
cdl cell we_cell 100p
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
save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vdd#branch vddd#branch
op
.include benches/op_check.sp
if drift = 0
  tran 2u 1.1m 0.6m
  let idd = -i(vdd)
  let iddd = -i(vddd)
  wrdata iq.txt idd iddd
  echo "event 0.6e-3 1.1e-3"
end
.endc

.end
