KURAS pm_we: WE-loop gain at the WE amplifier input over ranges, currents and the Randles load range

.include benches/pstat_probed.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell
rce ce re {rce}
rs re cell {rs}
rct cell we_cell {rct}
cdl cell we_cell {cdl}
vsense we_cell we 0

* Tian probe between WE and the WE amplifier input
vprobe we we_sense dc 0 ac {vac}
iprobe 0 we dc 0 ac {iac}

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 we_sense x x kuras_pstat_probed

.param vwe=1.45 bit0=0 bit1=0 rct=4.9meg rs=100 rce=1m cdl=1n vac=1 iac=0

.control
set probe_node = we
.endc

.include benches/loop_grid.sp


.end
