KURAS mixed: the controller's RTL drives the range bits of the transistor macro from a power-up

.include spice/kuras_pstat.sp

.include benches/fixture.sp

* supplies and bias input ramp up from 0 in 20 us
.include benches/vdd_ramp.sp
vddd vddd 0 dc {vddd} pwl(0 0 20u {vddd})
iib vdd ibias dc 5u pwl(0 0 20u 5u)
rib vdd ibias 10meg
cib vdd ibias 1p

* Randles cell, Rs 100 ohm for x1000. The sensor current is set by the faradaic branch: Rct is
* stepped so that the cell at 0.5 V carries 0.5 uA (x1), then 5 uA (x10), 50 uA (x100), 500 uA
* (x1000) and back to 50 uA (x100), each step with a 1 us edge. Its conductance is 1 / (0.5 V / I
* - Rs), since 0.5 V lies across Rs and Rct in series. The branch stays a resistor, so its current
* falls with the cell potential while x100 is over-ranged at 500 uA, as a sensor's does.
rce ce re 100
rs re cell 100
vgct gct 0 pwl(0 {1 / 999.9k} {t1} {1 / 999.9k} {t1 + 1u} {1 / 99.9k} {t2} {1 / 99.9k}
+ {t2 + 1u} {1 / 9.9k} {t3} {1 / 9.9k} {t3 + 1u} {1 / 900} {t4} {1 / 900} {t4 + 1u} {1 / 9.9k})
bsensor cell faradaic i = v(cell, faradaic) * v(gct)
vfaradaic faradaic we_cell 0
cdl cell we_cell 1n
vsense we_cell we 0

xdut vdd vddd 0 ibias vre_set vwe_set re ce we iout rng0 rng1 kuras_pstat

* ADC: code = round(I(IOUT) / 1 uA x 4096), clipped to 0 to 4095, as twelve bits
bcode code 0 v = min(4095, max(0, floor(i(vout) * 4.096e9 + 0.5)))
.include benches/mixed_adc_bits.sp
.model bit_in adc_bridge in_low = 0.5 in_high = 0.5
abits [b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] [d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] bit_in

* core clock of the bench at the sample rate (one strobe a clock), reset released after the ramp
aclock 0 clk sample_clock
.model sample_clock d_osc cntl_array = [-1 1] freq_array = [100k 100k]
vreset reset 0 pwl(0 0 25u 0 25.1u 1)
areset [reset] [rst_n] bit_in

* the controller (rtl/kuras_ctrl.sv in the bench's wrapper), and its range bits on VDDD
actrl [clk rst_n d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [rng1 rng0] controller
.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/mixed/kuras_mixed.vvp"]
.model range_out dac_bridge out_low = 0 out_high = 1 t_rise = 5n t_fall = 5n
arange [rng1 rng0] [r1_unit r0_unit] range_out
er1 r1_src 0 vol = 'v(r1_unit) * v(vddd)'
er0 r0_src 0 vol = 'v(r0_unit) * v(vddd)'

.param vwe = 1.45
* Each stage lasts past the blanking of its range and some 20 to 35 valid words: x1 past the
* x1 start-up count of 1.88 ms after the reset's release, x10 past its 2.12 ms, x100 and x1000
* past their 0.33 ms and 60 us, and the return to x100 past the change and its blanking
.param t1 = 2.3m t2 = 4.7m t3 = 5.3m t4 = 5.6m

* KLU solver, as in the transfer deck
.option klu

* the step times, carried into .control
vt1 t1_flag 0 {t1}
vt2 t2_flag 0 {t2}
vt3 t3_flag 0 {t3}
vt4 t4_flag 0 {t4}

.control
save vfaradaic#branch vout#branch re we
* A healthy run takes about 15,000 points; the cap stops one that oscillates
stop after 40000
tran 1u 6.2m
let reached = time[length(time) - 1]
let isense = i(vfaradaic)
let iout = i(vout)
let vcell = v(re) - v(we)
wrdata mixed.txt isense iout vcell
let t1 = @vt1[dc]
let t2 = @vt2[dc]
let t3 = @vt3[dc]
let t4 = @vt4[dc]
echo "steps $&t1 $&t2 $&t3 $&t4"
if reached < 6.19e-3
  echo "tranfail mixed"
end
.endc

.end
