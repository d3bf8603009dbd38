* ota_ctrl input offset: follower into the cell's load, 30 mismatch samples

.include ota_ctrl.spice

vdd vdd 0 {vdd}
vin inp 0 1.95
iib ib 0 4u
x1 vdd 0 inp re ce ib ota_ctrl
rce ce re 1k
rload re 0 20k

.control
set num_threads=1
let offsets = vector(30)
let sample = 0
while sample < 30
  let seed = sample + 1
  setseed $&seed
  reset
  op
  let offsets[sample] = (v(re) - v(inp)) * 1000
  let sample = sample + 1
end
let average = mean(offsets)
let deviation = offsets - average
let sigma = sqrt(mean(deviation * deviation) * 30 / 29)
echo "offset_mean_mv = $&average"
echo "offset_sigma_mv = $&sigma"
.endc

.end
