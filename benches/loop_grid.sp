* Loop-gain grid: every range at 10 and 100 %, Rs 100 ohm and the largest allowed,
* Cdl 0, 100 pF and 1 nF with Rce = 0 (1 milliohm), and Rce = Rs at the largest Rs with 1 nF

.control
set converged = 0
set failed = 0
* A case whose cold operating point is not a settled one (cell potential more than 50 mV off its
* setting, or more than 1 % of the cell current in Cdl, as a failed operating point that fell
* back to an unsettled transient one leaves) is reported as opfail and gets no loop gain. When the first
* three cases all fail, the rest are reported as notrun: each failure costs minutes.
* Gray code, RNG1 RNG0: x1 00, x10 01, x100 11, x1000 10
foreach ratio 1 10 100 1000
  alterparam bit0 = 0
  alterparam bit1 = 0
  set rslist = ( 100 10k )
  if $ratio = 10
    alterparam bit0 = 1
  end
  if $ratio = 100
    alterparam bit0 = 1
    alterparam bit1 = 1
    set rslist = ( 100 1k )
  end
  if $ratio = 1000
    alterparam bit1 = 1
    set rslist = ( 100 )
  end
  foreach pct 10 100
    foreach rsval $rslist
      foreach cap 0 100p 1n
        foreach rceval 1m $rsval
          let keep = 1
          if $rceval = $rsval
            let keep = 0
            if $cap = 1n
              let keep = 1
            end
          end
          if $rsval = 100
            if $rceval = 100
              if $ratio < 1000
                let keep = 0
              end
            end
          end
          if keep = 1
            alterparam rs = $rsval
            alterparam rce = $rceval
            alterparam cdl = $cap
            let resistor = 0.5 / ($ratio * 1e-6 * $pct / 100) - $rsval
            alterparam rct = $&resistor
            alterparam vac = 1
            alterparam iac = 0
            reset
            set case = x{$ratio}_{$pct}_rs{$rsval}_rce{$rceval}_c{$cap}
            let drift = 1
            if $converged = 0
              if $failed >= 3
                echo "notrun $case"
                let drift = -1
              end
            end
            if drift > 0
              op
              let vcell_error = abs(v(re) - v(we) - v(vre_set) + v(vwe_set))
              let cdl_share = abs(i(vsense) * @rct[resistance] / (v(cell) - v(we_cell)) - 1)
              let drift = (vcell_error gt 0.05) + (cdl_share gt 0.01)
            end
            if drift > 0.01
              echo "opfail $case"
              let count = $failed + 1
              set failed = $&count
            end
            if drift >= 0
            if drift <= 0.01
              let count = $converged + 1
              set converged = $&count
              ac dec 10 0.1 100meg
              set voltage_run = $curplot
              alterparam vac = 0
              alterparam iac = 1
              reset
              ac dec 10 0.1 100meg
              let v1 = {$voltage_run}.v($probe_node)
              let i1 = {$voltage_run}.i(vprobe)
              let v2 = v($probe_node)
              let i2 = i(vprobe)
              let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
              wrdata loop_{$case}.txt t
              echo "loop $case loop_{$case}.txt"
            end
            end
          end
        end
      end
    end
  end
end
.endc
