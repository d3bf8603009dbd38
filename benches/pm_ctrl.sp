KURAS pm_ctrl: control-loop gain at RE over ranges, currents and the Randles load range

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell
rce ce probe_a {rce}
rs probe_a cell {rs}
rct cell faradaic {rct}
vfaradaic faradaic we_cell 0
cdl cell we_cell {cdl}
vsense we_cell we 0

* Tian probe between the cell and the RE sense input
vprobe probe_a re dc 0 ac 1
iprobe 0 probe_a dc 0 ac 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

* make loop-grid sets full_grid = 1 for the whole grid
vfullgrid grid_flag 0 {full_grid}

.param vwe=1.45 bit0=0 bit1=0 rct=4.9meg rs=100 rce=1m cdl=1n full_grid=0

* KLU solver, as in the transfer deck
.option klu

.control
set x_node = xdut.x
set probe_node = probe_a
set fmax = 100meg

* cases: range, % of full scale, Rs, Rce, Cdl (pF)
* Rce = Rs at the largest Rs with 1 nF set the lowest margins over the whole grid at every corner
* (doc/records/loop_grid.txt): x1 and x10 at full scale, x10 and x100 at 10 %, and x1 at 1 %, the
* lowest at every corner since the control amplifier's rework.
set cases = ( )
set cases = ( $cases 10 100 10000 10000 1000 )
set cases = ( $cases 1 100 10000 10000 1000 )
set cases = ( $cases 1 1 10000 10000 1000 )
set cases = ( $cases 10 10 10000 10000 1000 )
set cases = ( $cases 100 10 1000 1000 1000 )

.include benches/loop_grid.sp
.endc

.end
