KURAS iq: supply current with no sensor current, from a transient

.include spice/kuras_pstat.sp

.include benches/fixture.sp

vr0 r0_src 0 0
vr1 r1_src 0 0

* cell with no Faradaic path
rce ce re 1k
rs re cell 1k
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45

.control
tran 100n 200u
meas tran idd avg i(vdd) from=150u to=200u
meas tran iddd avg i(vddd) from=150u to=200u
let idd_ua = -idd * 1e6
let iddd_ua = abs(iddd) * 1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc

.end
