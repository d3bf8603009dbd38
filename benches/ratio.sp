KURAS ratio: every range at full scale, V(WE) 1.2, 1.45 and 1.7 V

.include spice/kuras_pstat.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell, sensor current set by Rct
rce ce re 100
rs re cell 100
rct cell we_cell {rct}
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45 bit0=0 bit1=0 rct=4.9meg

.control
* A point whose cold operating point is not a settled one (cell potential more than 50 mV off
* its setting, or more than 1 % of the cell current in Cdl) is reported as opfail.
* Gray code, RNG1 RNG0: x1 00, x10 01, x100 11, x1000 10
foreach ratio 1 10 100 1000
  alterparam bit0 = 0
  alterparam bit1 = 0
  if $ratio = 10
    alterparam bit0 = 1
  end
  if $ratio = 100
    alterparam bit0 = 1
    alterparam bit1 = 1
  end
  if $ratio = 1000
    alterparam bit1 = 1
  end
  let resistor = 0.5 / ($ratio * 1e-6) - 100
  alterparam rct = $&resistor
  foreach level 1.2 1.45 1.7
    alterparam vwe = $level
    reset
    op
    let vcell_error = abs(v(re) - v(we) - v(vre_set) + v(vwe_set))
    let cdl_share = abs(i(vsense) * @rct[resistance] / (v(cell) - v(we_cell)) - 1)
    let drift = (vcell_error gt 0.05) + (cdl_share gt 0.01)
    if drift > 0
      echo "opfail x{$ratio}_{$level}"
    end
    let iwe = i(vsense)
    let difference = $ratio * i(vout) - i(vsense)
    echo "point $ratio $level $&iwe $&difference"
  end
end
.endc

.end
