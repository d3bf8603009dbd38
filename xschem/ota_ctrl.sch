v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirrors} 40 -460 0 0 0.3 0.3 {}
T {Input pair and load} 440 -460 0 0 0.3 0.3 {}
T {Output stage} 1040 -460 0 0 0.3 0.3 {}
T {2 x 2 uA, VSG 1.05 V} 40 -260 0 0 0.2 0.2 {}
T {2 uA to the NMOS diode} 240 -260 0 0 0.2 0.2 {}
T {2 uA, weak inversion for a low tail VDS} 40 140 0 0 0.2 0.2 {}
T {tail 6 uA in 3 units
VDS 0.76 V at 1.7 V input, ss 0 C} 240 140 0 0 0.2 0.2 {}
T {L 20 u as 2 segments, 10 fingers of 10 u, 3 uA a side
2000 um2 sets the 1/f noise, gm/ID 13 (40 uS) the white noise} 440 140 0 0 0.2 0.2 {}
T {L 20 u as 2 segments, W 30 u, VSG 1.04 V at 3 uA
gm/ID 5 keeps their noise at the input below the pair's} 440 -260 0 0 0.2 0.2 {}
T {1 mA at 0.7 V VSD, ss 0 C} 1040 -260 0 0 0.2 0.2 {}
T {19 units, 40 uA idle} 1040 140 0 0 0.2 0.2 {}
T {Miller 20 pF, gm1/Cc near 320 kHz} 1340 -260 0 0 0.2 0.2 {}
T {nulling 13 k, LHP zero near 600 kHz} 1440 -150 0 0 0.2 0.2 {}
T {Keep R1 well below 1/gm1 (about 25 k). Above the zero the loop gain levels off near gm1 R1,
and the gain margin shrinks as that product nears one.} 1440 -110 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 20 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 60 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 100 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=M1[1:0] l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -350 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -320 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 -290 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 120 -320 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=M2 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -320 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 -290 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 320 -320 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=M3 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 80 80 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 120 110 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=M4[2:0] l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 320 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -20 0 0 {name=M5[1:0] l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l17 lab=DN,n5[0]}
C {lab_pin.sym} 480 -20 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 520 10 0 1 {name=l19 lab=n5[0],TAIL}
C {lab_pin.sym} 520 -20 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -20 0 0 {name=M6[1:0] l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l21 lab=X,n6[0]}
C {lab_pin.sym} 680 -20 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 720 10 0 1 {name=l23 lab=n6[0],TAIL}
C {lab_pin.sym} 720 -20 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -320 0 0 {name=M7[1:0] l=10u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l25 lab=VDD,p7}
C {lab_pin.sym} 480 -320 0 0 {name=l26 lab=DN}
C {lab_pin.sym} 520 -290 0 1 {name=l27 lab=p7,DN}
C {lab_pin.sym} 520 -320 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -320 0 0 {name=M8[1:0] l=10u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -350 0 1 {name=l29 lab=VDD,p8}
C {lab_pin.sym} 680 -320 0 0 {name=l30 lab=DN}
C {lab_pin.sym} 720 -290 0 1 {name=l31 lab=p8,X}
C {lab_pin.sym} 720 -320 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -320 0 0 {name=M9 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -350 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1080 -320 0 0 {name=l34 lab=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1120 -320 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 80 0 0 {name=M10[18:0] l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1080 80 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1120 110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1400 -140 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -170 0 0 {name=l41 lab=X}
C {lab_pin.sym} 1400 -110 0 0 {name=l42 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1400 -320 0 0 {name=C1[3:0] model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -350 0 0 {name=l43 lab=CZ}
C {lab_pin.sym} 1400 -290 0 0 {name=l44 lab=OUT}
