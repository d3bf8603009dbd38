KURAS transfer: every range at 10, 30 and 100 % of full scale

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
* Each range is swept in Rct from full scale down to 10 %, so every operating point starts from
* its neighbour; a cold operating point at 10 % of x10 does not converge. A range whose cold
* operating point at full scale is not a settled one (cell potential more than 50 mV off its
* setting, or more than 1 % of the cell current in Cdl) is reported as opfail and not swept.
* The step puts 30 % and 10 % of full scale on points 7 and 27.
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
  let full = $ratio * 1e-6
  let r100 = 0.5 / full - 100
  let r30 = 0.5 / (0.3 * full) - 100
  let rstep = (r30 - r100) / 7
  let rstop = r100 + 27.5 * rstep
  alterparam rct = $&r100
  reset
  op
  let vcell_error = abs(v(re) - v(we) - v(vre_set) + v(vwe_set))
  let cdl_share = abs(i(vsense) * @rct[resistance] / (v(cell) - v(we_cell)) - 1)
  let drift = (vcell_error gt 0.05) + (cdl_share gt 0.01)
  if drift > 0.01
    echo "opfail x$ratio"
  else
    dc rct $&r100 $&rstop $&rstep
    let iwe = i(vsense)
    let difference = $ratio * i(vout) - i(vsense)
    let cell_error = v(re) - v(we) - v(vre_set) + v(vwe_set)
    foreach pct 10 30 100
      let index = floor((0.5 / (full * $pct / 100) - 100 - r100) / rstep + 0.5)
      let current = iwe[index]
      let delta = difference[index]
      let cell = cell_error[index]
      echo "point $ratio $pct $&current $&delta $&cell"
  end
  end
end
.endc

.end
