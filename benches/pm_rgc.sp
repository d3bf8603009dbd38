KURAS pm_rgc: regulated-cascode loop gain at X in every range at 10 and 100 % of full scale

.include benches/pstat_probed.sp

.include benches/fixture.sp

* range bits at VDDD level
vr0 r0_src 0 {vddd * bit0}
vr1 r1_src 0 {vddd * bit1}

* Randles cell, Rce = 0 as 1 milliohm
rce ce re {rce}
rs re cell {rs}
rct cell we_cell {rct}
cdl cell we_cell {cdl}
vsense we_cell we 0

* Tian probe between X and the cascode amplifier input
vprobe x x_sense dc 0 ac {vac}
iprobe 0 x dc 0 ac {iac}

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 we x x_sense kuras_pstat_probed

.param vwe=1.45 bit0=0 bit1=0 rct=4.9meg rs=100 rce=1m cdl=1n vac=1 iac=0

.control
* A case whose cold operating point is not a settled one (cell potential more than 50 mV off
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
  foreach pct 10 100
    let resistor = 0.5 / ($ratio * 1e-6 * $pct / 100) - 100
    alterparam rct = $&resistor
    alterparam vac = 1
    alterparam iac = 0
    reset
    set case = x{$ratio}_{$pct}
    op
    let vcell_error = abs(v(re) - v(we) - v(vre_set) + v(vwe_set))
    let cdl_share = abs(i(vsense) * @rct[resistance] / (v(cell) - v(we_cell)) - 1)
    let drift = (vcell_error gt 0.05) + (cdl_share gt 0.01)
    if drift > 0.01
      echo "opfail $case"
    else
      ac dec 10 0.1 1g
      set voltage_run = $curplot
      alterparam vac = 0
      alterparam iac = 1
      reset
      ac dec 10 0.1 1g
      let v1 = {$voltage_run}.v(x)
      let i1 = {$voltage_run}.i(vprobe)
      let v2 = v(x)
      let i2 = i(vprobe)
      let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
      wrdata loop_{$case}.txt t
      echo "loop $case loop_{$case}.txt"
    end
  end
end
.endc

.end
