KURAS recover: x1, zero to 100 nA, then the release of a 3 uA over-range

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell with its Faradaic current as a source: 1 uA, 100 nA from 0.2 ms, zero from
* 0.5 ms, 100 nA again from 2.5 ms, 3 uA from 4.5 ms and 100 nA from 5.5 ms. The run starts at
* 1 uA because a cold operating point at 100 nA or zero does not converge.
rce ce re 1k
rs re cell 1k
rct cell faradaic 100meg
isensor cell faradaic pwl(0 1u 0.2m 1u 0.201m 100n 0.5m 100n 0.501m 0 2.5m 0 2.501m 100n
+ 4.5m 100n 4.501m 3u 5.5m 3u 5.501m 100n)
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
save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch xdut.xcore.gin
op
.include benches/op_check.sp
if drift = 0
  * a 2 us step resolves recoveries of hundreds of us
  tran 2u 8.5m
  let iout = i(vout)
  let vcell = v(re) - v(we)
  let gate = v(xdut.xcore.gin)
  wrdata recover.txt iout vcell gate
  echo "event 2.5e-3 4.5e-3 5.5e-3 8.5e-3 0.5"
end
.endc

.end
