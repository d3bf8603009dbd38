KURAS psrr: what a change of VDD or VDDD does to the cell potential and the output, x100 at 100 uA

.include spice/kuras_pstat.sp

.include benches/fixture.sp

* supplies with their AC inputs, one at a time
vdd vdd 0 dc {vdd} ac 0
vddd vddd 0 dc {vddd} ac 0
iib vdd ibias 5u
rib vdd ibias 10meg
cib vdd ibias 1p

* x100; the range bits follow VDDD as the chip's logic would
er0 r0_src 0 vddd 0 {bit0}
er1 r1_src 0 vddd 0 {bit1}

* Randles cell at 100 uA
rce ce re 1k
rs re cell 1k
rct cell faradaic 4k
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

.param vwe=1.45 bit0=1 bit1=1

* KLU solver, as in the transfer deck
.option klu

.control
set x_node = xdut.x
set case = x100_100u
save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch
op
.include benches/op_check.sp
if drift = 0
  let iout = i(vout)
  set iout = $&iout

  * DC as 1 mHz, because tf stops ngspice with a segmentation fault on this circuit; the loops'
  * slowest poles lie decades above it
  alter @vdd[acmag] = 1
  ac dec 1 1m 100k
  set supply = vdd
  .include benches/psrr_points.sp
  alter @vdd[acmag] = 0
  alter @vddd[acmag] = 1
  ac dec 1 1m 100k
  set supply = vddd
  .include benches/psrr_points.sp
end
.endc

.end
