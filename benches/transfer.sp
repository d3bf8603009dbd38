KURAS transfer: every range at 10, 30 and 100 % of full scale

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell. The Faradaic branch is Rct behind an EMF, and Rs + Rct = 0.5 V / full scale, so an
* EMF of 0 gives full scale and every 50 mV step up takes 10 % of full scale off.
rce ce re 100
rs re cell 100
rct cell faradaic {rct}
vfaradaic faradaic we_cell {emf}
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

.param vwe=1.45 bit0=0 bit1=0 rct=499.9k emf=0

* KLU: a quarter less time a run than the default solver, the same points to 0.1 % of each error
.option klu

.control
set x_node = xdut.x

* Each range starts at full scale (Newton from the nodesets) and steps down to 10 % in a DC sweep
* of the EMF, so every further point starts from its converged neighbour. The sweep pauses after
* its first point, the op, and goes on only when that is settled,
* because every point after a failed one fails again and costs a minute or more.
foreach ratio 1 10 100 1000
  .include benches/range_code.sp
  let full = $ratio * 1e-6
  let resistor = 0.5 / full - 100
  alterparam rct = $&resistor
  destroy all
  * x1 is the circuit as loaded (bits 00, Rct 499.9 kohm), so only the other ranges reload it
  if $ratio > 1
    reset
  end
  save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch
  set case = x{$ratio}_100
  stop after 1
  dc vfaradaic 0 0.46 0.05
  delete all
  .include benches/op_check.sp
  if drift = 0
    resume
    set case = x{$ratio}_sweep
    .include benches/op_check.sp
  end
  if drift = 0
    let iwe = i(vsense)
    let difference = $ratio * i(vout) - i(vsense)
    let cell_error = v(re) - v(we) - v(vre_set) + v(vwe_set)
    foreach pct 10 30 100
      let index = (100 - $pct) / 10
      let current = iwe[index]
      let delta = difference[index]
      let cell = cell_error[index]
      echo "point $ratio $pct $&current $&delta $&cell"
    end
  end
end
.endc

.end
