KURAS pm_rgc: regulated-cascode loop gain at X over ranges, currents and the Randles load range

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell
rce ce re {rce}
rs re cell {rs}
rct cell faradaic {rct}
vfaradaic faradaic we_cell 0
cdl cell we_cell {cdl}
vsense we_cell we 0

* Tian probe between X and the cascode amplifier input
vprobe x x_sense dc 0 ac 1
iprobe 0 x dc 0 ac 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 we x x_sense kuras_pstat_core
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/core.inc

* make loop-grid sets full_grid = 1 for the whole grid
vfullgrid grid_flag 0 {full_grid}

.param vwe=1.45 bit0=0 bit1=0 rct=4.9meg rs=100 rce=1m cdl=1n full_grid=0

* KLU solver, as in the transfer deck
.option klu

.control
set x_node = x
set probe_node = x
set fmax = 1g

* cases: range, % of full scale, Rs, Rce, Cdl (pF)
* The lowest output current (10 % of full scale) sets the margin, and over the whole grid at every
* corner the ranges and the cell move it by under 0.5 degree (doc/records/loop_grid.txt); x1 and
* x10 at 10 % set the lowest.
set cases = ( )
set cases = ( $cases 1 10 100 0 0 )
set cases = ( $cases 10 10 100 0 0 )
* x1 at 1 % of full scale, 10 nA
set cases = ( $cases 1 1 100 0 0 )

.include benches/loop_grid.sp
.endc

.end
