KURAS noise: input-referred noise at 100 nA in x1, Rs 1 k, Cdl 1 nF

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell at 100 nA, sensor current as an AC source across Rct
rce ce re 1k
rs re cell 1k
rct cell we_cell 4.999meg
cdl cell we_cell 1n
isensor cell we_cell dc 0 ac 1
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

.param vwe=1.45 bit0=0 bit1=0

.control
* a summary at every point, so that noise2 also holds each device's integrated contribution
noise v(adc) isensor dec 20 0.1 1k 1
setplot noise2
print all > noise_contrib.txt
let in_rms_pa = inoise_total * 1e12
echo "in_rms_pa = $&in_rms_pa"
.endc

.end
