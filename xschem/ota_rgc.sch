v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -340 -480 0 0 0.3 0.3 {}
C {iopin.sym} -300 -430 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -390 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -350 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 -270 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -230 0 0 {name=p6 lab=IB}

T {bias and tail} -40 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MB[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {2 units take the 2 uA reference} -60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {1 unit, 1 uA tail, W/L 2 for low VDSsat} 240 -450 0 0 0.2 0.2 {}

T {input pair} 160 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=inp_load}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -200 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 430 -200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 470 -170 0 1 {name=l15 lab=inn_load}
C {lab_pin.sym} 470 -200 0 1 {name=l16 lab=tail}
T {W/L 5, weak inversion keeps VSG low for the tail at V(WE) 1.7 V} 160 -140 0 0 0.2 0.2 {}
T {Each n-well is tied to the tail to avoid body effect at the top of the WE range.} 160 -120 0 0 0.2 0.2 {}

T {load mirrors} 160 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M3[3:0] l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=inp_load}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=inp_load}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=M4[3:0] l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l21 lab=inn_load}
C {lab_pin.sym} 430 0 0 0 {name=l22 lab=inn_load}
C {lab_pin.sym} 470 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l24 lab=VSS}
T {4 units each, long L for matching} 160 60 0 0 0.2 0.2 {}

T {output branch} 760 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M7 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 820 -370 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M8 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 1020 -370 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VDD}
T {1:1 at 0.125 uA, W/L 0.25 swings OUT to VDD - 0.2 V} 760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=inn_load}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=inp_load}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VSS}
T {1 unit against 4 sets the output gm to a quarter of the pair's} 760 60 0 0 0.2 0.2 {}
T {OUT falls when INN rises because the sink mirrors the INP side.} 760 80 0 0 0.2 0.2 {}

T {compensation} 1160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CC model=cap_cmim w=45.0e-6 l=45.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1200 -70 0 1 {name=l42 lab=VSS}
T {About 3 pF. The unity-gain frequency must stay below the cascode's follower pole at 10 nA.} 1230 -110 0 0 0.2 0.2 {}
