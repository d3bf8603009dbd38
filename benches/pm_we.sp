KURAS pm_we: WE-loop gain at the WE amplifier input over ranges, currents and the Randles load range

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

* Tian probe between WE and the WE amplifier input
vprobe we we_sense dc 0 ac 1
iprobe 0 we dc 0 ac 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 we_sense x x kuras_pstat_core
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
set probe_node = we
set fmax = 100meg

* cases: range, % of full scale, Rs, Rce, Cdl (pF)
* The case of each range that set its lowest margin over the whole grid at every corner
* (doc/records/loop_grid.txt): x1 at full scale with no Cdl is the lowest at tt and slow, x100 at
* 10 % with 1 nF at fast. x1 at 10 % with no Cdl and with 1 nF are kept from the earlier list.
set cases = ( )
set cases = ( $cases 1 10 100 0 0 )
set cases = ( $cases 1 10 100 0 1000 )
set cases = ( $cases 1 100 100 0 0 )
set cases = ( $cases 10 10 100 0 1000 )
set cases = ( $cases 100 10 100 0 1000 )
set cases = ( $cases 1000 10 100 0 1000 )
* x1 from 10 nA: 1 and 3 % of full scale with 100 pF and 1 nF at both Rs ends, and at 1 % with no
* Cdl, the lowest x1 case at fast
set cases = ( $cases 1 1 100 0 0 )
foreach pct 1 3
  foreach rsval 100 10000
    foreach cap 100 1000
      set cases = ( $cases 1 $pct $rsval 0 $cap )
    end
  end
end

.include benches/loop_grid.sp
.endc

.end
