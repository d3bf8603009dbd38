KURAS startup: power-up in every range at full scale and 10 %, and an open cell that is connected

.include spice/kuras_pstat.sp

.include benches/fixture.sp

* supplies, bias input and range bits ramp up from 0 in 20 us in the transient; ops take the DC values
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 20u {vddd})
iib vdd ibias dc 5u pwl(0 0 20u 5u)
rib vdd ibias 10meg
cib vdd ibias 1p
vr0 r0_src 0 dc {vddd * bit0} pwl(0 0 20u {vddd * bit0})
vr1 r1_src 0 dc {vddd * bit1} pwl(0 0 20u {vddd * bit1})

* Randles cell with a small Cdl, so that the cell reaches its state within the run
rce ce re {rs}
rs re cell {rs}
rct cell faradaic {rct}
vfaradaic faradaic we_cell 0
cdl cell we_cell 100p
vsense we_cell we_switch 0
scell we_switch we connect 0 cell_switch
.model cell_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.option noinit

* The cell is connected from the start, or, with open = 1, only at tconnect
vconnect connect 0 pwl(0 {1 - open} {tconnect} {1 - open} {tconnect + 1u} 1)

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

.param vwe=1.45 bit0=0 bit1=0 rs=1k rct=499k open=0 tconnect=0.3m

.control
set x_node = xdut.x

* Vectors made before the first analysis sit in the constant plot and outlive every run.
let tstop = 0
let cap = 0
let full = 0
let resistance = 0
let r100 = 0
let r10 = 0
let rstep = 0
let rstop = 0
let value = 0
let reached = 0

* Each range's references: a cold op at full scale and a DC sweep of Rct down to 10 %, every point of
* which is checked. A cold op at 10 % of x10 does not converge. The sweep goes on past its first
* point only when that is settled.
foreach ratio 1 10 100 1000
  .include benches/range_code.sp
  let full = $ratio * 1e-6
  let resistance = 1000
  if $ratio = 1000
    let resistance = 100
  end
  alterparam rs = $&resistance

  * x1 approaches its final current with a time constant of about 0.3 ms, so it runs twice as long
  let tstop = 1e-3
  if $ratio = 1
    let tstop = 2e-3
  end
  let cap = tstop * 3e6
  let r100 = 0.5 / full - resistance
  let r10 = 0.5 / (0.1 * full) - resistance
  let rstep = (r10 - r100) / 9
  let rstop = r10 + rstep / 2
  alterparam rct = $&r100
  alterparam open = 0
  destroy all
  reset
  save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch
  set case = x{$ratio}
  stop after 1
  dc rct $&r100 $&rstop $&rstep
  delete all
  .include benches/op_check.sp
  if drift = 0
    resume
    set case = x{$ratio}_sweep
    .include benches/op_check.sp
  end
  if drift > 0
    continue
  end
  let reference = i(vout)
  let last = length(reference) - 1
  let value = reference[0]
  set reference100 = $&value
  let value = reference[last]
  set reference10 = $&value

  * power-up at full scale and at 10 %, and for x10 at 10 % once more with the cell opened
  set levels = ( 100 10 )
  if $ratio = 10
    set levels = ( 100 10 0 )
  end
  foreach level $levels
    set case = x{$ratio}_{$level}
    set reference = $reference10
    alterparam rct = $&r10
    alterparam open = 0
    if $level = 100
      set reference = $reference100
      alterparam rct = $&r100
    end
    if $level = 0
      set case = x{$ratio}_10_open
      alterparam open = 1
    end
    destroy all
    reset
    save vout#branch xdut.xcore.gin

    * A healthy case takes under 1500 points a millisecond. The cap stops a case that oscillates,
    * because its 10 ns steps would otherwise cost tens of minutes.
    stop after $&cap
    tran 2u $&tstop
    delete all
    let reached = 0
    if length(time) > 1
      let reached = time[length(time) - 1]
      wrdata startup_{$case}.txt i(vout) v(xdut.xcore.gin)
      echo "startup $case $reference startup_{$case}.txt"
    end
    if reached < tstop * 0.999
      echo "tranfail $case"
    end
  end
end
.endc

.end
