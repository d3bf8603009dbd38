KURAS recover: x1, zero to 100 nA, then release of a 3 uA over-range

.include spice/kuras_pstat.sp

.include benches/fixture.sp

vr0 r0_src 0 0
vr1 r1_src 0 0

* Randles cell with its Faradaic current as a source: 0, 100 nA from 1 ms, 3 uA from 4 ms, 100 nA from 5 ms
rce ce re 1k
rs re cell 1k
rct cell we_cell 100meg
cdl cell we_cell 1n
isensor cell we_cell pwl(0 0 1m 0 1.001m 100n 4m 100n 4.001m 3u 5m 3u 5.001m 100n)
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45

.control
tran 1u 8m
let iout = i(vout)
let vcell = v(re) - v(we)
let gate = v(xdut.gin)
wrdata recover.txt iout vcell gate
echo "event 1e-3 4e-3 5e-3 8e-3 0.5"
.endc

.end
