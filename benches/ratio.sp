KURAS ratio: every range at full scale, V(WE) 1.2, 1.45 and 1.7 V

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell, sensor current set by Rct
rce ce re 100
rs re cell 100
rct cell faradaic {rct}
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

.param vwe=1.45 bit0=0 bit1=0 rct=499.9k

* KLU solver, as in the transfer deck
.option klu

.control
set x_node = xdut.x

* V(WE) is stepped in a DC sweep of both set points, which starts cold at 1.2 V and goes on past its
* first point only when that is settled
foreach ratio 1 10 100 1000
  .include benches/range_code.sp
  let resistor = 0.5 / ($ratio * 1e-6) - 100
  alterparam rct = $&resistor
  destroy all
  reset
  save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch we_src
  set case = x{$ratio}_100
  stop after 1
  dc vwe 1.2 1.71 0.25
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
    let setpoint = v(we_src)
    foreach index 0 1 2
      let current = iwe[$index]
      let delta = difference[$index]
      let setting = setpoint[$index]
      echo "point $ratio $&setting $&current $&delta"
    end
  end
end
.endc

.end
