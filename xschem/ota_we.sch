v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -1560 0 0 0.3 0.3 {}
T {tail, one leg per range} 600 -1560 0 0 0.3 0.3 {}
T {boost source, one leg per range} 1500 -1560 0 0 0.3 0.3 {}
T {Each leg caps the boost for its range. A 2 uA boost in every range made the x10 loop run
a limit cycle, so x10 gets 40 nA, which moves the gate by 0.4 V through R1; 0.5 uA in x1 did the
same at power-up, so x1 gets 60 nA, 0.4 V through R0.} 1500 -1530 0 0 0.2 0.2 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1020 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -980 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -940 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -860 0 0 {name=p7 lab=SEL0}
C {iopin.sym} -400 -820 0 0 {name=p8 lab=SEL1}
C {iopin.sym} -400 -780 0 0 {name=p9 lab=SEL2}
C {iopin.sym} -400 -740 0 0 {name=p10 lab=SEL3}

C {sg13g2_pr/sg13_hv_pmos.sym} 40 -1400 0 0 {name=MP0 l=10u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -1400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 60 -1370 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 60 -1400 0 1 {name=l4 lab=VDD}
T {W/L 4 at 4 uA, L as the tail legs} 90 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -1280 0 0 {name=MP21 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1310 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -1280 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 60 -1250 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 60 -1280 0 1 {name=l8 lab=VDD}
T {about 2 uA} 90 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -1160 0 0 {name=MN21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -1190 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 20 -1160 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 60 -1130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 -1160 0 1 {name=l12 lab=VSS}
T {1/17 of MN11} 90 -1170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 640 -1480 0 0 {name=MP10 l=10u w=19.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1510 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 620 -1480 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 660 -1450 0 1 {name=l15 lab=t0}
C {lab_pin.sym} 660 -1480 0 1 {name=l16 lab=VDD}
T {x1, 1.9 uA: 480 nA an input device, for noise} 690 -1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -1380 0 0 {name=MP11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1410 0 1 {name=l17 lab=t0}
C {lab_pin.sym} 620 -1380 0 0 {name=l18 lab=selb0}
C {lab_pin.sym} 660 -1350 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 660 -1380 0 1 {name=l20 lab=VDD}
T {switch} 690 -1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1480 0 0 {name=MP12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1510 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 820 -1480 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 860 -1450 0 1 {name=l23 lab=t1a}
C {lab_pin.sym} 860 -1480 0 1 {name=l24 lab=VDD}
T {x10, 15 nA} 890 -1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1380 0 0 {name=MP13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1410 0 1 {name=l25 lab=t1a}
C {lab_pin.sym} 820 -1380 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 860 -1350 0 1 {name=l27 lab=t1}
C {lab_pin.sym} 860 -1380 0 1 {name=l28 lab=VDD}
T {second segment} 890 -1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1280 0 0 {name=MP14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1310 0 1 {name=l29 lab=t1}
C {lab_pin.sym} 820 -1280 0 0 {name=l30 lab=selb1}
C {lab_pin.sym} 860 -1250 0 1 {name=l31 lab=cs}
C {lab_pin.sym} 860 -1280 0 1 {name=l32 lab=VDD}
T {switch} 890 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -1480 0 0 {name=MP15 l=10u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1510 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -1480 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1060 -1450 0 1 {name=l35 lab=t2}
C {lab_pin.sym} 1060 -1480 0 1 {name=l36 lab=VDD}
T {x100, 60 nA} 1090 -1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -1380 0 0 {name=MP16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1410 0 1 {name=l37 lab=t2}
C {lab_pin.sym} 1020 -1380 0 0 {name=l38 lab=selb2}
C {lab_pin.sym} 1060 -1350 0 1 {name=l39 lab=cs}
C {lab_pin.sym} 1060 -1380 0 1 {name=l40 lab=VDD}
T {switch} 1090 -1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1480 0 0 {name=MP17 l=10u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -1510 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 -1480 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1260 -1450 0 1 {name=l43 lab=t3}
C {lab_pin.sym} 1260 -1480 0 1 {name=l44 lab=VDD}
T {x1000, 180 nA} 1290 -1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1380 0 0 {name=MP18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -1410 0 1 {name=l45 lab=t3}
C {lab_pin.sym} 1220 -1380 0 0 {name=l46 lab=selb3}
C {lab_pin.sym} 1260 -1350 0 1 {name=l47 lab=cs}
C {lab_pin.sym} 1260 -1380 0 1 {name=l48 lab=VDD}
T {switch} 1290 -1390 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -1400 0 0 {name=MP70 l=10u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -1430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1520 -1400 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 1560 -1370 0 1 {name=l51 lab=u0}
C {lab_pin.sym} 1560 -1400 0 1 {name=l52 lab=VDD}
T {x1, 60 nA: 0.5 V through R0 and R5} 1590 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -1280 0 0 {name=MP71 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -1310 0 1 {name=l53 lab=u0}
C {lab_pin.sym} 1520 -1280 0 0 {name=l54 lab=selb0}
C {lab_pin.sym} 1560 -1250 0 1 {name=l55 lab=bst}
C {lab_pin.sym} 1560 -1280 0 1 {name=l56 lab=VDD}
T {switch} 1590 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -1400 0 0 {name=MP72 l=10u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -1430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1720 -1400 0 0 {name=l58 lab=IB}
C {lab_pin.sym} 1760 -1370 0 1 {name=l59 lab=u1}
C {lab_pin.sym} 1760 -1400 0 1 {name=l60 lab=VDD}
T {x10, 40 nA} 1790 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -1280 0 0 {name=MP73 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -1310 0 1 {name=l61 lab=u1}
C {lab_pin.sym} 1720 -1280 0 0 {name=l62 lab=selb1}
C {lab_pin.sym} 1760 -1250 0 1 {name=l63 lab=bst}
C {lab_pin.sym} 1760 -1280 0 1 {name=l64 lab=VDD}
T {switch} 1790 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -1400 0 0 {name=MP74 l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -1430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1920 -1400 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1960 -1370 0 1 {name=l67 lab=u2}
C {lab_pin.sym} 1960 -1400 0 1 {name=l68 lab=VDD}
T {x100, 0.5 uA} 1990 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -1280 0 0 {name=MP75 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -1310 0 1 {name=l69 lab=u2}
C {lab_pin.sym} 1920 -1280 0 0 {name=l70 lab=selb2}
C {lab_pin.sym} 1960 -1250 0 1 {name=l71 lab=bst}
C {lab_pin.sym} 1960 -1280 0 1 {name=l72 lab=VDD}
T {switch} 1990 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -1400 0 0 {name=MP76 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -1430 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2120 -1400 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 2160 -1370 0 1 {name=l75 lab=u3}
C {lab_pin.sym} 2160 -1400 0 1 {name=l76 lab=VDD}
T {x1000, 2 uA} 2190 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -1280 0 0 {name=MP77 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -1310 0 1 {name=l77 lab=u3}
C {lab_pin.sym} 2120 -1280 0 0 {name=l78 lab=selb3}
C {lab_pin.sym} 2160 -1250 0 1 {name=l79 lab=bst}
C {lab_pin.sym} 2160 -1280 0 1 {name=l80 lab=VDD}
T {switch} 2190 -1290 0 0 0.2 0.2 {}

T {input pair and copies} 0 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 -900 0 0 {name=C7 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -930 0 1 {name=l540 lab=INP}
C {lab_pin.sym} -200 -870 0 1 {name=l541 lab=VSS}
T {20 pF on WE (13,200 um2): holds the crossover with no Cdl, so Kp can serve 1 nF from 10 nA} -170 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -900 0 0 {name=MP1 l=10u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -930 0 1 {name=l81 lab=cs}
C {lab_pin.sym} 20 -900 0 0 {name=l82 lab=INP}
C {lab_pin.sym} 60 -870 0 1 {name=l83 lab=n1}
C {lab_pin.sym} 60 -900 0 1 {name=l84 lab=cs}
T {640 um2: weak inversion at 480 nA, flicker} 90 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -900 0 0 {name=MP2 l=10u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -930 0 1 {name=l85 lab=cs}
C {lab_pin.sym} 320 -900 0 0 {name=l86 lab=INN}
C {lab_pin.sym} 360 -870 0 1 {name=l87 lab=na}
C {lab_pin.sym} 360 -900 0 1 {name=l88 lab=cs}
T {as MP1} 390 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -900 0 0 {name=MP3 l=10u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -930 0 1 {name=l89 lab=cs}
C {lab_pin.sym} 620 -900 0 0 {name=l90 lab=INP}
C {lab_pin.sym} 660 -870 0 1 {name=l91 lab=d1}
C {lab_pin.sym} 660 -900 0 1 {name=l92 lab=cs}
T {copy of MP1, same tail share} 690 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -900 0 0 {name=MP4 l=10u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -930 0 1 {name=l93 lab=cs}
C {lab_pin.sym} 920 -900 0 0 {name=l94 lab=INN}
C {lab_pin.sym} 960 -870 0 1 {name=l95 lab=d2}
C {lab_pin.sym} 960 -900 0 1 {name=l96 lab=cs}
T {copy of MP2} 990 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -760 0 0 {name=MN2[5:0] l=7.8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -790 0 1 {name=l97 lab=n1,mn2[4:0]}
C {lab_pin.sym} 20 -760 0 0 {name=l98 lab=na}
C {lab_pin.sym} 60 -730 0 1 {name=l99 lab=mn2[4:0],VSS}
C {lab_pin.sym} 60 -760 0 1 {name=l100 lab=VSS}
T {as MN1} 90 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -760 0 0 {name=MN1[5:0] l=7.8u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -790 0 1 {name=l101 lab=na,mn1[4:0]}
C {lab_pin.sym} 320 -760 0 0 {name=l102 lab=na}
C {lab_pin.sym} 360 -730 0 1 {name=l103 lab=mn1[4:0],VSS}
C {lab_pin.sym} 360 -760 0 1 {name=l104 lab=VSS}
T {W/L 0.032 and 70 um2, low gm for offset} 390 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -760 0 0 {name=MN3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -790 0 1 {name=l105 lab=d1}
C {lab_pin.sym} 620 -760 0 0 {name=l106 lab=d1}
C {lab_pin.sym} 660 -730 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 660 -760 0 1 {name=l108 lab=VSS}
T {copy load} 690 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -760 0 0 {name=MN4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -790 0 1 {name=l109 lab=d2}
C {lab_pin.sym} 920 -760 0 0 {name=l110 lab=d2}
C {lab_pin.sym} 960 -730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 960 -760 0 1 {name=l112 lab=VSS}
T {as MN3} 990 -770 0 0 0.2 0.2 {}

T {slew boost} 1300 -1000 0 0 0.3 0.3 {}
T {Once one copy carries four times the other (about 50 mV of input), the excess is
mirrored 20 to 1 from bst into n1 or na. It grows from zero, so the loop sees no switching edge.} 1300 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -880 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -910 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1320 -880 0 0 {name=l114 lab=py}
C {lab_pin.sym} 1360 -850 0 1 {name=l115 lab=py}
C {lab_pin.sym} 1360 -880 0 1 {name=l116 lab=VDD}
T {unit} 1390 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -880 0 0 {name=MP6 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -910 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1620 -880 0 0 {name=l118 lab=py}
C {lab_pin.sym} 1660 -850 0 1 {name=l119 lab=y}
C {lab_pin.sym} 1660 -880 0 1 {name=l120 lab=VDD}
T {4x sets the threshold} 1690 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -760 0 0 {name=MN6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -790 0 1 {name=l121 lab=py}
C {lab_pin.sym} 1320 -760 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 1360 -730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1360 -760 0 1 {name=l124 lab=VSS}
T {as MN3} 1390 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -760 0 0 {name=MN5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -790 0 1 {name=l125 lab=y}
C {lab_pin.sym} 1620 -760 0 0 {name=l126 lab=d2}
C {lab_pin.sym} 1660 -730 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1660 -760 0 1 {name=l128 lab=VSS}
T {as MN4} 1690 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -880 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -910 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1920 -880 0 0 {name=l130 lab=pz}
C {lab_pin.sym} 1960 -850 0 1 {name=l131 lab=pz}
C {lab_pin.sym} 1960 -880 0 1 {name=l132 lab=VDD}
T {unit} 1990 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -880 0 0 {name=MP8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -910 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2220 -880 0 0 {name=l134 lab=pz}
C {lab_pin.sym} 2260 -850 0 1 {name=l135 lab=z}
C {lab_pin.sym} 2260 -880 0 1 {name=l136 lab=VDD}
T {4x sets the threshold} 2290 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -760 0 0 {name=MN8 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -790 0 1 {name=l137 lab=pz}
C {lab_pin.sym} 1920 -760 0 0 {name=l138 lab=d2}
C {lab_pin.sym} 1960 -730 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1960 -760 0 1 {name=l140 lab=VSS}
T {as MN4} 1990 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -760 0 0 {name=MN7 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -790 0 1 {name=l141 lab=z}
C {lab_pin.sym} 2220 -760 0 0 {name=l142 lab=d1}
C {lab_pin.sym} 2260 -730 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2260 -760 0 1 {name=l144 lab=VSS}
T {as MN3} 2290 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -620 0 0 {name=MP22 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -650 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1320 -620 0 0 {name=l146 lab=y}
C {lab_pin.sym} 1360 -590 0 1 {name=l147 lab=y}
C {lab_pin.sym} 1360 -620 0 1 {name=l148 lab=VDD}
T {takes the excess} 1390 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -620 0 0 {name=MP23 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -650 0 1 {name=l149 lab=bst}
C {lab_pin.sym} 1620 -620 0 0 {name=l150 lab=y}
C {lab_pin.sym} 1660 -590 0 1 {name=l151 lab=na}
C {lab_pin.sym} 1660 -620 0 1 {name=l152 lab=VDD}
T {20x, boost into na} 1690 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -620 0 0 {name=MP90 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -650 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1920 -620 0 0 {name=l154 lab=z}
C {lab_pin.sym} 1960 -590 0 1 {name=l155 lab=z}
C {lab_pin.sym} 1960 -620 0 1 {name=l156 lab=VDD}
T {takes the excess} 1990 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -620 0 0 {name=MP91 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -650 0 1 {name=l157 lab=bst}
C {lab_pin.sym} 2220 -620 0 0 {name=l158 lab=z}
C {lab_pin.sym} 2260 -590 0 1 {name=l159 lab=n1}
C {lab_pin.sym} 2260 -620 0 1 {name=l160 lab=VDD}
T {20x, boost into n1} 2290 -630 0 0 0.2 0.2 {}

T {second stage} 0 -500 0 0 0.3 0.3 {}
T {MN11 caps the sink current near 20 uA.} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -380 0 0 {name=MP24 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -410 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 20 -380 0 0 {name=l162 lab=IB}
C {lab_pin.sym} 60 -350 0 1 {name=l163 lab=OUT}
C {lab_pin.sym} 60 -380 0 1 {name=l164 lab=VDD}
T {16 uA, output pole above the x1000 crossover} 90 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -260 0 0 {name=MN11 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -290 0 1 {name=l165 lab=OUT}
C {lab_pin.sym} 20 -260 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 60 -230 0 1 {name=l167 lab=x}
C {lab_pin.sym} 60 -260 0 1 {name=l168 lab=VSS}
T {W/L 0.5, saturates near 20 uA} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -140 0 0 {name=MN10 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -170 0 1 {name=l169 lab=x}
C {lab_pin.sym} 20 -140 0 0 {name=l170 lab=n1}
C {lab_pin.sym} 60 -110 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 60 -140 0 1 {name=l172 lab=VSS}
T {short L, small gate load on n1} 90 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -140 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -170 0 1 {name=l173 lab=n1}
C {lab_pin.sym} 400 -110 0 1 {name=l174 lab=VSS}
T {n1 wire} 430 -150 0 0 0.2 0.2 {}

T {low-WE release} 700 -500 0 0 0.3 0.3 {}
T {Below about 0.6 V on INP, MN28 pulls OUT down and MN89 turns the floor clamp off. The
first stage cannot do it, because n1 stays below cs, which follows INP down. Every
power-up starts there, and so does a cell with no Faradaic path.} 700 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -380 0 0 {name=MP27 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -410 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 720 -380 0 0 {name=l176 lab=IB}
C {lab_pin.sym} 760 -350 0 1 {name=l177 lab=fl}
C {lab_pin.sym} 760 -380 0 1 {name=l178 lab=VDD}
T {0.1 uA} 790 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -260 0 0 {name=MN27 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -290 0 1 {name=l179 lab=fl}
C {lab_pin.sym} 720 -260 0 0 {name=l180 lab=INP}
C {lab_pin.sym} 760 -230 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 760 -260 0 1 {name=l182 lab=VSS}
T {threshold near VT at 0.1 uA} 790 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -380 0 0 {name=MN28 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -410 0 1 {name=l183 lab=OUT}
C {lab_pin.sym} 1020 -380 0 0 {name=l184 lab=fl}
C {lab_pin.sym} 1060 -350 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1060 -380 0 1 {name=l186 lab=VSS}
T {beats MP24 and MN10 together} 1090 -390 0 0 0.2 0.2 {}

T {gate clamp} 1400 -500 0 0 0.3 0.3 {}
T {The clamp acts on na, so the first stage itself holds OUT at the floor and the selected
capacitor keeps its charge. The floor sits where the x1 input carries about 0.1 nA.} 1400 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -380 0 0 {name=MP80 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -410 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1420 -380 0 0 {name=l188 lab=IB}
C {lab_pin.sym} 1460 -350 0 1 {name=l189 lab=fr}
C {lab_pin.sym} 1460 -380 0 1 {name=l190 lab=VDD}
T {50 nA} 1490 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -260 0 0 {name=MN80 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -290 0 1 {name=l191 lab=fr}
C {lab_pin.sym} 1420 -260 0 0 {name=l192 lab=fr}
C {lab_pin.sym} 1460 -230 0 1 {name=l193 lab=fm}
C {lab_pin.sym} 1460 -260 0 1 {name=l194 lab=VSS}
T {replica of MN82 at 1/10} 1490 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -140 0 0 {name=MN81 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -170 0 1 {name=l195 lab=fm}
C {lab_pin.sym} 1420 -140 0 0 {name=l196 lab=fm}
C {lab_pin.sym} 1460 -110 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1460 -140 0 1 {name=l198 lab=VSS}
T {density of x1 at 0.1 nA} 1490 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -260 0 0 {name=MN82 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -290 0 1 {name=l199 lab=f}
C {lab_pin.sym} 1720 -260 0 0 {name=l200 lab=fr}
C {lab_pin.sym} 1760 -230 0 1 {name=l201 lab=fs}
C {lab_pin.sym} 1760 -260 0 1 {name=l202 lab=VSS}
T {floor device} 1790 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 -240 0 0 {name=R8 w=0.5e-6 l=308e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -270 0 1 {name=l900 lab=fs}
C {lab_pin.sym} 2300 -210 0 1 {name=l901 lab=OUT}
T {1 Mohm degenerates the floor device. The clamp acts on n1 through the selected PI resistor
(6 or 7.5 Mohm), so undegenerated its loop had a gain of 10 to 50 up to the second stage's
poles and relaxed at the slow corner. With 1 Mohm the gain stays near 6 or below; the floor
sits about 15 mV lower at the trickle and up to about 0.2 V lower while the clamp holds a
fully switched first stage.} 2330 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -140 0 0 {name=MN89 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -170 0 1 {name=l203 lab=fr}
C {lab_pin.sym} 1720 -140 0 0 {name=l204 lab=fl}
C {lab_pin.sym} 1760 -110 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1760 -140 0 1 {name=l206 lab=VSS}
T {minimum, floor off during release} 1790 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -380 0 0 {name=MP88 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -410 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1720 -380 0 0 {name=l208 lab=IB}
C {lab_pin.sym} 1760 -350 0 1 {name=l209 lab=fa}
C {lab_pin.sym} 1760 -380 0 1 {name=l210 lab=VDD}
T {15 nA keeps f defined} 1790 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -480 0 0 {name=MP89 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -510 0 1 {name=l211 lab=fa}
C {lab_pin.sym} 1720 -480 0 0 {name=l212 lab=IB}
C {lab_pin.sym} 1760 -450 0 1 {name=l213 lab=f}
C {lab_pin.sym} 1760 -480 0 1 {name=l214 lab=VDD}
T {second segment} 1790 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -380 0 0 {name=MP82 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -410 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 2020 -380 0 0 {name=l216 lab=f}
C {lab_pin.sym} 2060 -350 0 1 {name=l217 lab=f}
C {lab_pin.sym} 2060 -380 0 1 {name=l218 lab=VDD}
T {unit} 2090 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -260 0 0 {name=MP83 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -290 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 2020 -260 0 0 {name=l220 lab=f}
C {lab_pin.sym} 2060 -230 0 1 {name=l221 lab=na}
C {lab_pin.sym} 2060 -260 0 1 {name=l222 lab=VDD}
T {1:1 into na} 2090 -270 0 0 0.2 0.2 {}

T {idle hold levels} 3300 -500 0 0 0.3 0.3 {}
T {The c side of an idle branch is held through about 1 Gohm (MN34 and its copies at the
current density of MN90 divided by 740), so the branch keeps its last state for milliseconds.} 3300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -380 0 0 {name=MP25 l=2u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -410 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 3320 -380 0 0 {name=l224 lab=IB}
C {lab_pin.sym} 3360 -350 0 1 {name=l225 lab=vh1}
C {lab_pin.sym} 3360 -380 0 1 {name=l226 lab=VDD}
T {0.8 uA} 3390 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 -260 0 0 {name=MN25 l=0.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 -290 0 1 {name=l227 lab=vh1}
C {lab_pin.sym} 3320 -260 0 0 {name=l228 lab=vh1}
C {lab_pin.sym} 3360 -230 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 3360 -260 0 1 {name=l230 lab=VSS}
T {n1 level, 1/20 of MN10} 3390 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -380 0 0 {name=MP26 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -410 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 3620 -380 0 0 {name=l232 lab=IB}
C {lab_pin.sym} 3660 -350 0 1 {name=l233 lab=vh2}
C {lab_pin.sym} 3660 -380 0 1 {name=l234 lab=VDD}
T {0.4 uA} 3690 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -260 0 0 {name=MN26 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -290 0 1 {name=l235 lab=vh2}
C {lab_pin.sym} 3620 -260 0 0 {name=l236 lab=vh2}
C {lab_pin.sym} 3660 -230 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 3660 -260 0 1 {name=l238 lab=VSS}
T {gate level near 10 % of full scale} 3690 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -480 0 0 {name=MP28 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -510 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 3920 -480 0 0 {name=l240 lab=IB}
C {lab_pin.sym} 3960 -450 0 1 {name=l241 lab=ga}
C {lab_pin.sym} 3960 -480 0 1 {name=l242 lab=VDD}
T {15 nA} 3990 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -380 0 0 {name=MP29 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -410 0 1 {name=l243 lab=ga}
C {lab_pin.sym} 3920 -380 0 0 {name=l244 lab=IB}
C {lab_pin.sym} 3960 -350 0 1 {name=l245 lab=gc}
C {lab_pin.sym} 3960 -380 0 1 {name=l246 lab=VDD}
T {second segment} 3990 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -260 0 0 {name=MN90 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 -290 0 1 {name=l247 lab=gc}
C {lab_pin.sym} 3920 -260 0 0 {name=l248 lab=gc}
C {lab_pin.sym} 3960 -230 0 1 {name=l249 lab=vh2}
C {lab_pin.sym} 3960 -260 0 1 {name=l250 lab=VSS}
T {740 times the W/L of MN34} 3990 -270 0 0 0.2 0.2 {}

T {compensation, one branch per range} 800 -60 0 0 0.3 0.3 {}
T {An idle branch is cut off on both sides. Its n1 side is held at vh1, the level of n1, and
its gate side leaks slowly to vh2, so every node has a DC path and the branch keeps its state.} 800 -30 0 0 0.2 0.2 {}
T {x1} 800 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MN30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l251 lab=a0}
C {lab_pin.sym} 820 120 0 0 {name=l252 lab=SEL0}
C {lab_pin.sym} 860 150 0 1 {name=l253 lab=n1}
C {lab_pin.sym} 860 120 0 1 {name=l254 lab=VSS}
T {minimum, n1 side} 890 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 230 0 0 {name=C0 model=cap_cmim w=147e-6 l=147e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l255 lab=a0}
C {lab_pin.sym} 860 260 0 1 {name=l256 lab=b0}
T {97 pF in three units (64,800 um2), zero near 1.3 krad/s with R0 and R5} 890 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 330 0 0 {name=R0 w=0.5e-6 l=926e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 300 0 1 {name=l257 lab=e0}
C {lab_pin.sym} 860 360 0 1 {name=l258 lab=c0}
T {3 Mohm (926 um): Kp above the lag, low enough for Cdl 0 at slow} 890 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 330 0 0 {name=C9 model=cap_cmim w=1.85e-6 l=1.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 300 0 1 {name=l520 lab=e0}
C {lab_pin.sym} 1060 360 0 1 {name=l521 lab=c0}
T {5 fF across R0 damps the n1 resonance near 2 MHz} 1010 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 730 0 0 {name=R5 w=0.5e-6 l=1543e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 700 0 1 {name=l530 lab=b0}
C {lab_pin.sym} 960 760 0 1 {name=l531 lab=e0}
T {5 Mohm (1543 um): R0 + R5 set Kp and the zero for 1 nF from 10 nA} 990 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 830 0 0 {name=C6 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 800 0 1 {name=l532 lab=b0}
C {lab_pin.sym} 1060 860 0 1 {name=l533 lab=e0}
T {3.8 pF (2,500 um2): lag pole near 10 kHz, so Kp falls back to R0 alone for Cdl 0} 1090 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=MN31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l259 lab=OUT}
C {lab_pin.sym} 820 440 0 0 {name=l260 lab=SEL0}
C {lab_pin.sym} 860 470 0 1 {name=l261 lab=c0}
C {lab_pin.sym} 860 440 0 1 {name=l262 lab=VSS}
T {minimum} 890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 540 0 0 {name=MP31 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l263 lab=c0}
C {lab_pin.sym} 820 540 0 0 {name=l264 lab=selb0}
C {lab_pin.sym} 860 570 0 1 {name=l265 lab=OUT}
C {lab_pin.sym} 860 540 0 1 {name=l266 lab=VDD}
T {minimum} 890 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MP32 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l268 lab=SEL0}
C {lab_pin.sym} 860 670 0 1 {name=l269 lab=selb0}
C {lab_pin.sym} 860 640 0 1 {name=l270 lab=VDD}
T {minimum} 890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 740 0 0 {name=MN32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l271 lab=selb0}
C {lab_pin.sym} 820 740 0 0 {name=l272 lab=SEL0}
C {lab_pin.sym} 860 770 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 860 740 0 1 {name=l274 lab=VSS}
T {minimum} 890 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 840 0 0 {name=MN33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l275 lab=a0}
C {lab_pin.sym} 820 840 0 0 {name=l276 lab=selb0}
C {lab_pin.sym} 860 870 0 1 {name=l277 lab=vh1}
C {lab_pin.sym} 860 840 0 1 {name=l278 lab=VSS}
T {hold, minimum} 890 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 940 0 0 {name=MN34 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 1 {name=l279 lab=c0}
C {lab_pin.sym} 820 940 0 0 {name=l280 lab=hg0}
C {lab_pin.sym} 860 970 0 1 {name=l281 lab=vh2}
C {lab_pin.sym} 860 940 0 1 {name=l282 lab=VSS}
T {about 1 Gohm when idle} 890 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=MP35 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l283 lab=gc}
C {lab_pin.sym} 820 1040 0 0 {name=l284 lab=SEL0}
C {lab_pin.sym} 860 1070 0 1 {name=l285 lab=hg0}
C {lab_pin.sym} 860 1040 0 1 {name=l286 lab=VDD}
T {minimum} 890 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1140 0 0 {name=MN35 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1110 0 1 {name=l287 lab=hg0}
C {lab_pin.sym} 820 1140 0 0 {name=l288 lab=SEL0}
C {lab_pin.sym} 860 1170 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 860 1140 0 1 {name=l290 lab=VSS}
T {minimum} 890 1130 0 0 0.2 0.2 {}

T {x10} 1200 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 120 0 0 {name=MN40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 90 0 1 {name=l291 lab=a1}
C {lab_pin.sym} 1220 120 0 0 {name=l292 lab=SEL1}
C {lab_pin.sym} 1260 150 0 1 {name=l293 lab=n1}
C {lab_pin.sym} 1260 120 0 1 {name=l294 lab=VSS}
T {minimum, n1 side} 1290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 230 0 0 {name=C1 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 200 0 1 {name=l295 lab=a1}
C {lab_pin.sym} 1260 260 0 1 {name=l296 lab=b1}
T {22 pF, zero near 5 krad/s} 1290 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 330 0 0 {name=R1 w=0.5e-6 l=2780e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 300 0 1 {name=l297 lab=b1}
C {lab_pin.sym} 1260 360 0 1 {name=l298 lab=c1}
T {9 Mohm, Kp about 1.1} 1290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 330 0 0 {name=C5 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 300 0 1 {name=l299 lab=b1}
C {lab_pin.sym} 1460 360 0 1 {name=l300 lab=c1}
T {20 fF across R1 damps the n1 resonance} 1490 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 440 0 0 {name=MN41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l301 lab=OUT}
C {lab_pin.sym} 1220 440 0 0 {name=l302 lab=SEL1}
C {lab_pin.sym} 1260 470 0 1 {name=l303 lab=c1}
C {lab_pin.sym} 1260 440 0 1 {name=l304 lab=VSS}
T {minimum} 1290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 540 0 0 {name=MP41 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l305 lab=c1}
C {lab_pin.sym} 1220 540 0 0 {name=l306 lab=selb1}
C {lab_pin.sym} 1260 570 0 1 {name=l307 lab=OUT}
C {lab_pin.sym} 1260 540 0 1 {name=l308 lab=VDD}
T {minimum} 1290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 640 0 0 {name=MP42 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1220 640 0 0 {name=l310 lab=SEL1}
C {lab_pin.sym} 1260 670 0 1 {name=l311 lab=selb1}
C {lab_pin.sym} 1260 640 0 1 {name=l312 lab=VDD}
T {minimum} 1290 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 740 0 0 {name=MN42 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 710 0 1 {name=l313 lab=selb1}
C {lab_pin.sym} 1220 740 0 0 {name=l314 lab=SEL1}
C {lab_pin.sym} 1260 770 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1260 740 0 1 {name=l316 lab=VSS}
T {minimum} 1290 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 840 0 0 {name=MN43 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 810 0 1 {name=l317 lab=a1}
C {lab_pin.sym} 1220 840 0 0 {name=l318 lab=selb1}
C {lab_pin.sym} 1260 870 0 1 {name=l319 lab=vh1}
C {lab_pin.sym} 1260 840 0 1 {name=l320 lab=VSS}
T {hold, minimum} 1290 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 940 0 0 {name=MN44 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 910 0 1 {name=l321 lab=c1}
C {lab_pin.sym} 1220 940 0 0 {name=l322 lab=hg1}
C {lab_pin.sym} 1260 970 0 1 {name=l323 lab=vh2}
C {lab_pin.sym} 1260 940 0 1 {name=l324 lab=VSS}
T {about 1 Gohm when idle} 1290 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1040 0 0 {name=MP45 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l325 lab=gc}
C {lab_pin.sym} 1220 1040 0 0 {name=l326 lab=SEL1}
C {lab_pin.sym} 1260 1070 0 1 {name=l327 lab=hg1}
C {lab_pin.sym} 1260 1040 0 1 {name=l328 lab=VDD}
T {minimum} 1290 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1140 0 0 {name=MN45 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1110 0 1 {name=l329 lab=hg1}
C {lab_pin.sym} 1220 1140 0 0 {name=l330 lab=SEL1}
C {lab_pin.sym} 1260 1170 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1260 1140 0 1 {name=l332 lab=VSS}
T {minimum} 1290 1130 0 0 0.2 0.2 {}

T {x100} 1600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 120 0 0 {name=MN50 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 90 0 1 {name=l333 lab=a2}
C {lab_pin.sym} 1620 120 0 0 {name=l334 lab=SEL2}
C {lab_pin.sym} 1660 150 0 1 {name=l335 lab=n1}
C {lab_pin.sym} 1660 120 0 1 {name=l336 lab=VSS}
T {minimum, n1 side} 1690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 230 0 0 {name=C2 model=cap_cmim w=103e-6 l=103e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 200 0 1 {name=l337 lab=a2}
C {lab_pin.sym} 1660 260 0 1 {name=l338 lab=b2}
T {16 pF, zero near 48 krad/s} 1690 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 330 0 0 {name=R2 w=0.5e-6 l=400e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 300 0 1 {name=l339 lab=b2}
C {lab_pin.sym} 1660 360 0 1 {name=l340 lab=c2}
T {1.3 Mohm, Kp about 0.45} 1690 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 440 0 0 {name=MN51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 410 0 1 {name=l341 lab=OUT}
C {lab_pin.sym} 1620 440 0 0 {name=l342 lab=SEL2}
C {lab_pin.sym} 1660 470 0 1 {name=l343 lab=c2}
C {lab_pin.sym} 1660 440 0 1 {name=l344 lab=VSS}
T {minimum} 1690 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 540 0 0 {name=MP51 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 510 0 1 {name=l345 lab=c2}
C {lab_pin.sym} 1620 540 0 0 {name=l346 lab=selb2}
C {lab_pin.sym} 1660 570 0 1 {name=l347 lab=OUT}
C {lab_pin.sym} 1660 540 0 1 {name=l348 lab=VDD}
T {minimum} 1690 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 640 0 0 {name=MP52 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 610 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 1620 640 0 0 {name=l350 lab=SEL2}
C {lab_pin.sym} 1660 670 0 1 {name=l351 lab=selb2}
C {lab_pin.sym} 1660 640 0 1 {name=l352 lab=VDD}
T {minimum} 1690 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 740 0 0 {name=MN52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 710 0 1 {name=l353 lab=selb2}
C {lab_pin.sym} 1620 740 0 0 {name=l354 lab=SEL2}
C {lab_pin.sym} 1660 770 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 1660 740 0 1 {name=l356 lab=VSS}
T {minimum} 1690 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 840 0 0 {name=MN53 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 810 0 1 {name=l357 lab=a2}
C {lab_pin.sym} 1620 840 0 0 {name=l358 lab=selb2}
C {lab_pin.sym} 1660 870 0 1 {name=l359 lab=vh1}
C {lab_pin.sym} 1660 840 0 1 {name=l360 lab=VSS}
T {hold, minimum} 1690 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 940 0 0 {name=MN54 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 910 0 1 {name=l361 lab=c2}
C {lab_pin.sym} 1620 940 0 0 {name=l362 lab=hg2}
C {lab_pin.sym} 1660 970 0 1 {name=l363 lab=vh2}
C {lab_pin.sym} 1660 940 0 1 {name=l364 lab=VSS}
T {about 1 Gohm when idle} 1690 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1040 0 0 {name=MP55 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1010 0 1 {name=l365 lab=gc}
C {lab_pin.sym} 1620 1040 0 0 {name=l366 lab=SEL2}
C {lab_pin.sym} 1660 1070 0 1 {name=l367 lab=hg2}
C {lab_pin.sym} 1660 1040 0 1 {name=l368 lab=VDD}
T {minimum} 1690 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1140 0 0 {name=MN55 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1110 0 1 {name=l369 lab=hg2}
C {lab_pin.sym} 1620 1140 0 0 {name=l370 lab=SEL2}
C {lab_pin.sym} 1660 1170 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 1660 1140 0 1 {name=l372 lab=VSS}
T {minimum} 1690 1130 0 0 0.2 0.2 {}

T {x1000} 2000 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 120 0 0 {name=MN60 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 90 0 1 {name=l373 lab=a3}
C {lab_pin.sym} 2020 120 0 0 {name=l374 lab=SEL3}
C {lab_pin.sym} 2060 150 0 1 {name=l375 lab=n1}
C {lab_pin.sym} 2060 120 0 1 {name=l376 lab=VSS}
T {minimum, n1 side} 2090 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2060 230 0 0 {name=C3 model=cap_cmim w=95e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 200 0 1 {name=l377 lab=a3}
C {lab_pin.sym} 2060 260 0 1 {name=l378 lab=b3}
T {13.4 pF (9,000 um2), zero near 330 krad/s: margin with the faster control loop} 2090 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2060 330 0 0 {name=R3 w=0.5e-6 l=70e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 300 0 1 {name=l379 lab=b3}
C {lab_pin.sym} 2060 360 0 1 {name=l380 lab=c3}
T {227 kohm, Kp about 0.16} 2090 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 440 0 0 {name=MN61 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 410 0 1 {name=l381 lab=OUT}
C {lab_pin.sym} 2020 440 0 0 {name=l382 lab=SEL3}
C {lab_pin.sym} 2060 470 0 1 {name=l383 lab=c3}
C {lab_pin.sym} 2060 440 0 1 {name=l384 lab=VSS}
T {minimum} 2090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 540 0 0 {name=MP61 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 510 0 1 {name=l385 lab=c3}
C {lab_pin.sym} 2020 540 0 0 {name=l386 lab=selb3}
C {lab_pin.sym} 2060 570 0 1 {name=l387 lab=OUT}
C {lab_pin.sym} 2060 540 0 1 {name=l388 lab=VDD}
T {minimum} 2090 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 640 0 0 {name=MP62 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 610 0 1 {name=l389 lab=VDD}
C {lab_pin.sym} 2020 640 0 0 {name=l390 lab=SEL3}
C {lab_pin.sym} 2060 670 0 1 {name=l391 lab=selb3}
C {lab_pin.sym} 2060 640 0 1 {name=l392 lab=VDD}
T {minimum} 2090 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 740 0 0 {name=MN62 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 710 0 1 {name=l393 lab=selb3}
C {lab_pin.sym} 2020 740 0 0 {name=l394 lab=SEL3}
C {lab_pin.sym} 2060 770 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 2060 740 0 1 {name=l396 lab=VSS}
T {minimum} 2090 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 840 0 0 {name=MN63 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 810 0 1 {name=l397 lab=a3}
C {lab_pin.sym} 2020 840 0 0 {name=l398 lab=selb3}
C {lab_pin.sym} 2060 870 0 1 {name=l399 lab=vh1}
C {lab_pin.sym} 2060 840 0 1 {name=l400 lab=VSS}
T {hold, minimum} 2090 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 940 0 0 {name=MN64 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 910 0 1 {name=l401 lab=c3}
C {lab_pin.sym} 2020 940 0 0 {name=l402 lab=hg3}
C {lab_pin.sym} 2060 970 0 1 {name=l403 lab=vh2}
C {lab_pin.sym} 2060 940 0 1 {name=l404 lab=VSS}
T {about 1 Gohm when idle} 2090 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1040 0 0 {name=MP65 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1010 0 1 {name=l405 lab=gc}
C {lab_pin.sym} 2020 1040 0 0 {name=l406 lab=SEL3}
C {lab_pin.sym} 2060 1070 0 1 {name=l407 lab=hg3}
C {lab_pin.sym} 2060 1040 0 1 {name=l408 lab=VDD}
T {minimum} 2090 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1140 0 0 {name=MN65 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1110 0 1 {name=l409 lab=hg3}
C {lab_pin.sym} 2020 1140 0 0 {name=l410 lab=SEL3}
C {lab_pin.sym} 2060 1170 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 2060 1140 0 1 {name=l412 lab=VSS}
T {minimum} 2090 1130 0 0 0.2 0.2 {}

