* Loop-gain cases of pm_ctrl, pm_we and pm_rgc, included inside the deck's .control. The deck sets
* $x_node, $probe_node (where the Tian probe's current goes in), $fmax and its list $cases of
* range, % of full scale, Rs and Rce in ohm and Cdl in pF, five numbers a case.

* whole grid
* With full_grid = 1 (make loop-grid) the deck's list gives way to the whole grid: every range at
* 10 and 100 %, Rs 100 ohm and the largest allowed, Cdl 0, 100 pF and 1 nF with Rce = 0, and
* Rce = Rs at the largest Rs with 1 nF; x1 also at 1 and 3 %, the lowest currents it reports.
if @vfullgrid[dc] > 0.5
  set cases = ( )
  foreach ratio 1 10 100 1000
    set rsmax = 10000
    if $ratio = 100
      set rsmax = 1000
    end
    if $ratio = 1000
      set rsmax = 100
    end
    set levels = ( 10 100 )
    if $ratio = 1
      set levels = ( 1 3 10 100 )
    end
    foreach pct $levels
      foreach cap 0 100 1000
        set cases = ( $cases $ratio $pct 100 0 $cap )
      end
      if $ratio < 1000
        foreach cap 0 100 1000
          set cases = ( $cases $ratio $pct $rsmax 0 $cap )
        end
      end
      set cases = ( $cases $ratio $pct $rsmax $rsmax 1000 )
    end
  end
end

* cases
* A case whose op is not settled is reported as opfail and gets no loop gain. When the first three
* cases all fail, the rest are reported as notrun, because each failure costs minutes.
set converged = 0
set failed = 0
let total = $#cases / 5
let number = 0
while number < total
  let index = number * 5 + 1
  set ratio = $cases[$&index]
  let index = index + 1
  set pct = $cases[$&index]
  let index = index + 1
  set rsval = $cases[$&index]
  let index = index + 1
  set rceval = $cases[$&index]
  let index = index + 1
  set cap = $cases[$&index]
  let number = number + 1
  set case = x{$ratio}_{$pct}_rs{$rsval}_rce{$rceval}_c{$cap}p

  if $converged = 0
    if $failed >= 3
      echo "notrun $case"
      continue
    end
  end

  destroy all
  .include benches/range_code.sp
  alterparam rs = $rsval
  alterparam rce = $rceval
  * Rce = 0 becomes 1 milliohm, because ngspice turns a zero-ohm resistor into a near-short that
  * stops the op.
  if $rceval = 0
    alterparam rce = 1m
  end
  alterparam cdl = {$cap}p
  let resistor = 0.5 / ($ratio * 1e-6 * $pct / 100) - $rsval
  alterparam rct = $&resistor

  * Every case reloads the circuit, so that its op starts cold. An op that follows another case
  * without a reload took more than twice as long.
  reset
  save re we vre_set vwe_set vsense#branch vfaradaic#branch vprobe#branch $x_node $probe_node
  op
  .include benches/op_check.sp
  if drift > 0
    let count = $failed + 1
    set failed = $&count
    continue
  end
  let count = $converged + 1
  set converged = $&count

  * Tian probe: one run driven by the voltage source, one by the current source
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 10 0.1 $fmax
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 10 0.1 $fmax
  let v1 = {$voltage_run}.v($probe_node)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = v($probe_node)
  let i2 = i(vprobe)
  let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  wrdata loop_{$case}.txt t
  echo "loop $case loop_{$case}.txt"
end
