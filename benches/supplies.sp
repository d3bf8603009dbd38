* KURAS bench supplies and bias input

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bias input, 5 uA with its source impedance
iib vdd ibias 5u
rib vdd ibias 10meg
cib vdd ibias 1p
