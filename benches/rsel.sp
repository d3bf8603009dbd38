KURAS rsel: two-bit range changes into the mirror gates

* range selector driving the real mirror gates, WE and X held at 1.45 V
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vgin gin_src 0 1.5
rgin gin_src gin 20k
vwe we 0 1.45
vx x 0 1.45
vcas vcas 0 2.5
viout iout 0 2.6

* x10 (01) to x1000 (10) at 1 us and back at 6 us, x1 (00) at 8.5 us,
* then x1 to x100 (11) at 11 us and back at 16 us; both bits switch together
vr0 r0_src 0 pwl(0 {vddd} 1u {vddd} 1.005u 0 6u 0 6.005u {vddd} 8.5u {vddd} 8.505u 0
+ 11u 0 11.005u {vddd} 16u {vddd} 16.005u 0)
vr1 r1_src 0 pwl(0 0 1u 0 1.005u {vddd} 6u {vddd} 6.005u 0
+ 11u 0 11.005u {vddd} 16u {vddd} 16.005u 0)
rr0 r0_src rng0 1k
rr1 r1_src rng1 1k

xsel vdd vddd 0 rng0 rng1 gin g0 g1 g2 g3 sel0 sel1 sel2 sel3 range_sel
xmirror we x iout vcas g0 g1 g2 g3 0 mirror_array

.control
* a 10 ns step resolves the gates, whose lines settle in hundreds of ns
save g0 g1 g2 g3
tran 10n 20u
wrdata rsel.txt v(g0) v(g1) v(g2) v(g3)
echo "event 1e-6 6e-6 1 3"
echo "event 6e-6 8.5e-6 3 1"
echo "event 11e-6 16e-6 0 2"
echo "event 16e-6 20e-6 2 0"
.endc

.end
