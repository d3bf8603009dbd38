KURAS settle_all: one neighbouring range change at the lowest current of its destination range

.include spice/kuras_pstat.sp

.include benches/supplies.sp

.include benches/fixture.sp

* Cases (change = 1 to 6): from, to, sensor current, Rs, run length. Each change is timed at the
* lowest current that the destination range reports as valid (10 nA in x1, the down threshold of
* 8 % of full scale in the others), with the largest Rs that both ranges of the pair allow.
*   1  x1    -> x10    0.8 uA  10 k   10 ms
*   2  x10   -> x1     10 nA   10 k   40 ms
*   3  x10   -> x100   8 uA    1 k     4 ms
*   4  x100  -> x10    0.8 uA  1 k    10 ms
*   5  x100  -> x1000  80 uA   100     2 ms
*   6  x1000 -> x100   8 uA    100     4 ms
.param change=1
.param from0 = {change == 5 ? 1 : (change == 6 ? 0 : ((change == 1) ? 0 : 1))}
.param from1 = {change >= 4 ? 1 : 0}
.param to0 = {change == 1 ? 1 : (change == 2 ? 0 : (change == 5 ? 0 : 1))}
.param to1 = {change == 3 || change >= 5 ? 1 : 0}
.param sensor = {change == 2 ? 10n : (change == 3 || change == 6 ? 8u : (change == 5 ? 80u : 0.8u))}
.param rs = {change <= 2 ? 10k : (change <= 4 ? 1k : 100)}
.param tstop = {change == 2 ? 40m : (change == 1 || change == 4 ? 10m : (change == 5 ? 2m : 4m))}
.param tchange = 10u
.param ratio_from = {from1 ? (from0 ? 100 : 1000) : (from0 ? 10 : 1)}
.param ratio_to = {to1 ? (to0 ? 100 : 1000) : (to0 ? 10 : 1)}
.param vwe=1.45 bit0={from0} bit1={from1}

* range bits: bit0 and bit1 before the change, to0 and to1 after it (5 ns edges)
vr0 r0_src 0 pwl(0 {vddd * bit0} {tchange} {vddd * bit0} {tchange + 5n} {vddd * to0})
vr1 r1_src 0 pwl(0 {vddd * bit1} {tchange} {vddd * bit1} {tchange + 5n} {vddd * to1})

* Randles cell at the case's current
rce ce re {rs}
rs re cell {rs}
rct cell faradaic {0.5 / sensor - rs}
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat
* Newton starts from the nodesets of make nodesets (a cold op of each range at each corner); each
* op is still found by Newton here and checked
.include build/nodeset/pstat.inc

* the case's values, carried into .control
vcase case_flag 0 {change}
vstop stop_flag 0 {tstop}
vfrom0 from0_flag 0 {from0}
vfrom1 from1_flag 0 {from1}
vto0 to0_flag 0 {to0}
vratio_from ratio_from_flag 0 {ratio_from}
vratio_to ratio_to_flag 0 {ratio_to}
vsensor sensor_flag 0 {sensor}
vrs rs_flag 0 {rs}
vto1 to1_flag 0 {to1}

.control
set x_node = xdut.x
let change = @vcase[dc]
let tstop = @vstop[dc]
let tstep = tstop / 4000
let target0 = @vto0[dc]
let target1 = @vto1[dc]
let source0 = @vfrom0[dc]
let source1 = @vfrom1[dc]
let ratio_from = @vratio_from[dc]
let ratio_to = @vratio_to[dc]
let sensor = @vsensor[dc]
let resistance = @vrs[dc]
let value = 0
let reached = 0
let reference = 0
set tstep = $&tstep
set tstop = $&tstop

* the destination range's op at the same current is the reference
alterparam bit0 = $&target0
alterparam bit1 = $&target1
reset
save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch
set case = to
op
.include benches/op_check.sp
if drift = 0
  let reference = i(vout)
  set reference = $&reference
end

* the change itself, from the source range's op; a run that oscillates stops at the cap
if drift = 0
  alterparam bit0 = $&source0
  alterparam bit1 = $&source1
  destroy all
  reset
  save re we vre_set vwe_set vsense#branch vfaradaic#branch xdut.x vout#branch xdut.xcore.gin
  set case = from
  * Below 10 % of the source range's full scale the op is approached by a sweep of Rct from
  * there, because a cold op of x10 at 10 nA does not converge at 70 C; the transient's op then
  * starts from the sweep's last point, which is the case itself. Only the sweep's first point is
  * checked, since x10 at 70 C cannot sink less than about 14 nA and leaves the cell tens of mV
  * high at 10 nA, a true state that the change starts from.
  let start = ratio_from * 1e-7
  if start > sensor
    let rstart = 0.5 / start - resistance
    let rtarget = 0.5 / sensor - resistance
    let rstep = (rtarget - rstart) / 18
    let rstop = rtarget + rstep / 2
    stop after 1
    dc rct $&rstart $&rstop $&rstep
    delete all
    .include benches/op_check.sp
    if drift = 0
      resume
      let last = length(v(re)) - 1
      let offset = (v(re)[last] - v(we)[last] - v(vre_set)[last] + v(vwe_set)[last]) * 1e3
    end
  else
    op
    .include benches/op_check.sp
    let offset = (v(re) - v(we) - v(vre_set) + v(vwe_set)) * 1e3
  end
  set offset = $&offset
end
if drift = 0
  destroy all
  save vout#branch re we xdut.xcore.gin
  stop after 40000
  tran $tstep $tstop 0 $tstep
  let reached = time[length(time) - 1]
  let iout = i(vout)
  let vcell = v(re) - v(we)
  let gate = v(xdut.xcore.gin)
  wrdata settle_all.txt iout vcell gate
  echo "change $&change 10e-6 $reference $tstop $&ratio_from $&ratio_to $&sensor $&resistance $offset"
  if reached < tstop * 0.999
    echo "tranfail change"
  end
end
.endc

.end
