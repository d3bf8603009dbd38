* KURAS startup bench body, included by the startup bench (Cdl 100 pF) and by startup_cdl (Cdl
* 1 nF): power-up in every range at full scale and 10 %, and an open cell that is connected

.include spice/kuras_pstat.sp

.include benches/fixture.sp

* supplies, bias input and range bits ramp up from 0 in 20 us in the transient; ops take the DC values
.include benches/vdd_ramp.sp
vddd vddd 0 dc {vddd} pwl(0 0 20u {vddd})
iib vdd ibias dc 5u pwl(0 0 20u 5u)
rib vdd ibias 10meg
cib vdd ibias 1p
vr0 r0_src 0 dc {vddd * bit0} pwl(0 0 20u {vddd * bit0})
vr1 r1_src 0 dc {vddd * bit1} pwl(0 0 20u {vddd * bit1})

* Randles cell; Cdl is 100 pF in the startup bench, small so that the cell reaches its state
* within the run, and 1 nF in startup_cdl
rce ce re {rs}
rs re cell {rs}
rct cell faradaic {rct}
vfaradaic faradaic we_cell 0
cdl cell we_cell {cdl}
vsense we_cell we_switch 0
scell we_switch we connect 0 cell_switch
.model cell_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.option noinit

* The cell is connected from the start, or, with open = 1, only at tconnect
vconnect connect 0 pwl(0 {1 - open} {tconnect} {1 - open} {tconnect + 1u} 1)

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* No nodesets here: they would also steer the power-up's first point, whose supplies are at zero.

* only = 0 runs every range; a ratio (1, 10, 100 or 1000) runs that range alone, so that the
* sign-off can run the ranges side by side. The source carries it into .control.
vonly only_flag 0 {only}
vcdl cdl_flag 0 {cdl}
.param vwe=1.45 bit0=0 bit1=0 rs=1k rct=499k open=0 tconnect=0.3m only=0 cdl=100p

* KLU solver, as in the transfer deck
.option klu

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
* which is checked. The sweep goes on past its first point only when that is settled.
let only = @vonly[dc]
let cdl = @vcdl[dc]
echo "startup_cdl $&cdl"
foreach ratio 1 10 100 1000
  if only > 0
    if only <> $ratio
      continue
    end
  end
  .include benches/range_code.sp
  let full = $ratio * 1e-6
  let resistance = 1000
  if $ratio = 1000
    let resistance = 100
  end
  alterparam rs = $&resistance

  * Each run lasts well past the range's slowest approach to its op. x1 comes within 1 % after at
  * most 0.70 ms with 100 pF and 1.25 ms with 1 nF, and x1000 after at most 0.11 ms, at any corner
  * (make startup-record); x10 slews C1 with its 15 nA tail and comes within 1 % after about 1.7 ms.
  * x1 runs 2 ms, x10 3 ms, x100 1 ms and x1000 0.5 ms, and every run lasts twice as long with a
  * Cdl above 100 pF.
  let tstop = 1e-3
  if $ratio = 1
    let tstop = 2e-3
  end
  if $ratio = 10
    let tstop = 3e-3
  end
  if $ratio = 1000
    let tstop = 0.5e-3
  end
  if cdl > 100e-12 * 1.01
    let tstop = tstop * 2
  end
  * the cap also allows the supply ramp's 400 pieces
  let cap = tstop * 3e6 + 3000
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
    * The transient starts from a cold circuit: its first point has the supplies, the bias and the
    * range bits at zero, as at time 0 of their ramps.
    alter @vdd[dc] = 0
    alter @vddd[dc] = 0
    alter @iib[dc] = 0
    alter @vr0[dc] = 0
    alter @vr1[dc] = 0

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
