# Test input for kuras.nodesets: three corners in the form of the specification's limits file
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}
