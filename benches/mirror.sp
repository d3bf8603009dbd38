KURAS mirror: one range at 10 % of full scale, WE and X held at 1.45 V

* The bench servo stands in for ota_we and drives the range's gate until the mirror input sinks
* the sensor current. Its swing is bounded to the supply, as the amplifier's is, because an
* unbounded gain let Newton settle on a gate at 100 kV. WE ends within 1 mV of 1.45 V.
iwe 0 we_src {ratio * 100n}
vsense we_src we 0
bgate gate 0 v = {vdd / 2} + {vdd / 2} * tanh(1000 * (v(we) - 1.45))
* KLU needs a matrix entry on the gate for the nodeset below; the servo drives it regardless
rgate gate 0 1g
e3 g3 0 gate 0 {ratio == 1000}
e2 g2 0 gate 0 {ratio == 100}
vg1 g1 0 0
vg0 g0 0 0

* output side and the cascode, held off
vx x 0 1.45
vout iout 0 1.45
vcas vcas 0 0

xdut we x iout vcas g0 g1 g2 g3 0 mirror_array

.param ratio=1000
.csparam ratio={ratio}

* A start near the answer lets Newton converge without gmin stepping, three times faster on the
* per-finger extraction.
.nodeset v(gate)=0.95 v(we)=1.45

* The default solver spent 5.8 of an op's 8.4 s reordering the matrix of the per-finger netlist
* (36,000 equations); KLU takes the op to under a second with the same figure.
.option klu

.control
op
let error = (ratio * -i(vx) / i(vsense) - 1) * 100
if ratio = 100
  echo "e_x100_10_pct = $&error"
else
  echo "e_x1000_10_pct = $&error"
end
.endc

.end
