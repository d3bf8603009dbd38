KURAS pm_ctrl: control-loop gain at RE over ranges, currents and the Randles load range

.include spice/kuras_pstat.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell
rce ce probe_a {rce}
rs probe_a cell {rs}
rct cell we_cell {rct}
cdl cell we_cell {cdl}
vsense we_cell we 0

* Tian probe between the cell and the RE sense input
vprobe probe_a re dc 0 ac {vac}
iprobe 0 probe_a dc 0 ac {iac}

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45 bit0=0 bit1=0 rct=4.9meg rs=100 rce=1m cdl=1n vac=1 iac=0

.control
set probe_node = probe_a
.endc

.include benches/loop_grid.sp


.end
