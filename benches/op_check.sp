* Operating-point check, included inside .control right after an op or a DC sweep (every point of
* which is checked). The deck sets $case and $x_node (the output drain node X) first, and reads
* drift afterwards.

* A failed op that fell back to a transient one is not settled: the cell potential sits more than
* 50 mV off its setting, Cdl still carries more than 1 % of the cell current, or X has lost WE
* (the regulated cascode stuck about 1.15 V low). 50 mV on X leaves room for the cascode
* amplifier's own offset of about 3 mV sigma.
* Each flag starts at 1, so an aborted analysis, whose vectors are missing, leaves it set. The deck
* destroys older plots first, so that no stale vector can stand in.
let cell_flag = 1
let cdl_flag = 1
let x_flag = 1
let cell_flag = abs(v(re) - v(we) - v(vre_set) + v(vwe_set)) gt 0.05
let cdl_flag = abs(i(vsense) / i(vfaradaic) - 1) gt 0.01
let x_flag = abs(v($x_node) - v(we)) gt 0.05
let drift = vecmax(cell_flag + cdl_flag + x_flag)
if drift > 0
  echo "opfail $case"
end
