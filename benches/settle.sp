KURAS settle: x100 to x1000 and back at 100 uA, Rs 1 k, Cdl 1 nF

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

* x100 (11) to x1000 (10) at 20 us and back at 120 us
vr0 r0_src 0 pwl(0 {vddd} 20u {vddd} 20.005u 0 120u 0 120.005u {vddd})
vr1 r1_src 0 {vddd}

* Randles cell at 100 uA
rce ce re 1k
rs re cell 1k
rct cell we_cell 4k
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

* range bits at the operating point (x100), which choose the nodesets
.param vwe=1.45 bit0=1 bit1=1

* KLU solver, as in the transfer deck
.option klu

.control
* only the vectors that the figures need; a step of 100 ns resolves 1 % settling of a few us
save vout#branch re we xdut.xcore.gin
tran 100n 220u
let iout = i(vout)
let vcell = v(re) - v(we)
let gate = v(xdut.xcore.gin)
wrdata settle.txt iout vcell gate
echo "event 20e-6 120e-6 220e-6 0.5"
.endc

.end
