v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -1160 0 0 0.3 0.3 {}
T {tail, one leg per range} 600 -1160 0 0 0.3 0.3 {}
T {input pair and copies} 0 -760 0 0 0.3 0.3 {}
T {slew boost} 1300 -760 0 0 0.3 0.3 {}
T {The boost steers 2 uA into n1 or na once one side of the pair carries four times the other,
which is about 50 mV of input in weak inversion.} 1300 -730 0 0 0.2 0.2 {}
T {second stage} 0 -60 0 0 0.3 0.3 {}
T {MN11 caps the sink current near 20 uA, which the gate clamp in range_sel can overcome.} 0 -30 0 0 0.2 0.2 {}
T {compensation, one branch per range} 800 -60 0 0 0.3 0.3 {}
T {Each capacitor is cut off on both sides while its range is idle, so it keeps that range's state.} 800 -30 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_hv_pmos.sym} 40 -1000 0 0 {name=MP0 l=10u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1030 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -1000 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 60 -970 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 60 -1000 0 1 {name=l4 lab=VDD}
T {W/L 4 at 4 uA, L as the tail legs} 90 -1010 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 40 -880 0 0 {name=MP20 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -910 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -880 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 60 -850 0 1 {name=l7 lab=bst}
C {lab_pin.sym} 60 -880 0 1 {name=l8 lab=VDD}
T {about 2 uA boost} 90 -890 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 -1000 0 0 {name=MP21 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -1030 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -1000 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 360 -970 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 360 -1000 0 1 {name=l12 lab=VDD}
T {about 2 uA} 390 -1010 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 -880 0 0 {name=MN21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -910 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 320 -880 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 360 -850 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 -880 0 1 {name=l16 lab=VSS}
T {1/17 of MN11} 390 -890 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 640 -1080 0 0 {name=MP10 l=10u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1110 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -1080 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 660 -1050 0 1 {name=l19 lab=t0}
C {lab_pin.sym} 660 -1080 0 1 {name=l20 lab=VDD}
T {x1, 480 nA} 690 -1090 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 640 -980 0 0 {name=MP11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1010 0 1 {name=l21 lab=t0}
C {lab_pin.sym} 620 -980 0 0 {name=l22 lab=selb0}
C {lab_pin.sym} 660 -950 0 1 {name=l23 lab=cs}
C {lab_pin.sym} 660 -980 0 1 {name=l24 lab=VDD}
T {switch} 690 -990 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1080 0 0 {name=MP12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1110 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 -1080 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 860 -1050 0 1 {name=l27 lab=t1a}
C {lab_pin.sym} 860 -1080 0 1 {name=l28 lab=VDD}
T {x10, 15 nA} 890 -1090 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 840 -980 0 0 {name=MP13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1010 0 1 {name=l29 lab=t1a}
C {lab_pin.sym} 820 -980 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 860 -950 0 1 {name=l31 lab=t1}
C {lab_pin.sym} 860 -980 0 1 {name=l32 lab=VDD}
T {second segment} 890 -990 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 840 -880 0 0 {name=MP14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -910 0 1 {name=l33 lab=t1}
C {lab_pin.sym} 820 -880 0 0 {name=l34 lab=selb1}
C {lab_pin.sym} 860 -850 0 1 {name=l35 lab=cs}
C {lab_pin.sym} 860 -880 0 1 {name=l36 lab=VDD}
T {switch} 890 -890 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -1080 0 0 {name=MP15 l=10u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1110 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1020 -1080 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1060 -1050 0 1 {name=l39 lab=t2}
C {lab_pin.sym} 1060 -1080 0 1 {name=l40 lab=VDD}
T {x100, 60 nA} 1090 -1090 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -980 0 0 {name=MP16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1010 0 1 {name=l41 lab=t2}
C {lab_pin.sym} 1020 -980 0 0 {name=l42 lab=selb2}
C {lab_pin.sym} 1060 -950 0 1 {name=l43 lab=cs}
C {lab_pin.sym} 1060 -980 0 1 {name=l44 lab=VDD}
T {switch} 1090 -990 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1080 0 0 {name=MP17 l=10u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -1110 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 -1080 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1260 -1050 0 1 {name=l47 lab=t3}
C {lab_pin.sym} 1260 -1080 0 1 {name=l48 lab=VDD}
T {x1000, 180 nA} 1290 -1090 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -980 0 0 {name=MP18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -1010 0 1 {name=l49 lab=t3}
C {lab_pin.sym} 1220 -980 0 0 {name=l50 lab=selb3}
C {lab_pin.sym} 1260 -950 0 1 {name=l51 lab=cs}
C {lab_pin.sym} 1260 -980 0 1 {name=l52 lab=VDD}
T {switch} 1290 -990 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 40 -640 0 0 {name=MP1 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -670 0 1 {name=l53 lab=cs}
C {lab_pin.sym} 20 -640 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 60 -610 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 60 -640 0 1 {name=l56 lab=cs}
T {40 um2 for offset} 90 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 340 -640 0 0 {name=MP2 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -670 0 1 {name=l57 lab=cs}
C {lab_pin.sym} 320 -640 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 360 -610 0 1 {name=l59 lab=na}
C {lab_pin.sym} 360 -640 0 1 {name=l60 lab=cs}
T {as MP1} 390 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 640 -640 0 0 {name=MP3 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -670 0 1 {name=l61 lab=cs}
C {lab_pin.sym} 620 -640 0 0 {name=l62 lab=INP}
C {lab_pin.sym} 660 -610 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 660 -640 0 1 {name=l64 lab=cs}
T {copy of MP1 for the boost} 690 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 -640 0 0 {name=MP4 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -670 0 1 {name=l65 lab=cs}
C {lab_pin.sym} 920 -640 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 960 -610 0 1 {name=l67 lab=d2}
C {lab_pin.sym} 960 -640 0 1 {name=l68 lab=cs}
T {copy of MP2} 990 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 340 -480 0 0 {name=MN1 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -510 0 1 {name=l69 lab=na}
C {lab_pin.sym} 320 -480 0 0 {name=l70 lab=na}
C {lab_pin.sym} 360 -450 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 360 -480 0 1 {name=l72 lab=VSS}
T {narrow, keeps n1 light} 390 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 40 -480 0 0 {name=MN2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -510 0 1 {name=l73 lab=n1}
C {lab_pin.sym} 20 -480 0 0 {name=l74 lab=na}
C {lab_pin.sym} 60 -450 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 60 -480 0 1 {name=l76 lab=VSS}
T {as MN1} 90 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 640 -480 0 0 {name=MN3 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -510 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 620 -480 0 0 {name=l78 lab=d1}
C {lab_pin.sym} 660 -450 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 660 -480 0 1 {name=l80 lab=VSS}
T {as MN1} 690 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 -480 0 0 {name=MN4 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -510 0 1 {name=l81 lab=d2}
C {lab_pin.sym} 920 -480 0 0 {name=l82 lab=d2}
C {lab_pin.sym} 960 -450 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 960 -480 0 1 {name=l84 lab=VSS}
T {as MN1} 990 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -640 0 0 {name=MP5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -670 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 -640 0 0 {name=l86 lab=py}
C {lab_pin.sym} 1360 -610 0 1 {name=l87 lab=py}
C {lab_pin.sym} 1360 -640 0 1 {name=l88 lab=VDD}
T {unit} 1390 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -640 0 0 {name=MP6 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -670 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1620 -640 0 0 {name=l90 lab=py}
C {lab_pin.sym} 1660 -610 0 1 {name=l91 lab=y}
C {lab_pin.sym} 1660 -640 0 1 {name=l92 lab=VDD}
T {4x sets the threshold} 1690 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -480 0 0 {name=MN6 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -510 0 1 {name=l93 lab=py}
C {lab_pin.sym} 1320 -480 0 0 {name=l94 lab=d1}
C {lab_pin.sym} 1360 -450 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1360 -480 0 1 {name=l96 lab=VSS}
T {as MN3} 1390 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -480 0 0 {name=MN5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -510 0 1 {name=l97 lab=y}
C {lab_pin.sym} 1620 -480 0 0 {name=l98 lab=d2}
C {lab_pin.sym} 1660 -450 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1660 -480 0 1 {name=l100 lab=VSS}
T {as MN4} 1690 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -640 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -670 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1920 -640 0 0 {name=l102 lab=pz}
C {lab_pin.sym} 1960 -610 0 1 {name=l103 lab=pz}
C {lab_pin.sym} 1960 -640 0 1 {name=l104 lab=VDD}
T {unit} 1990 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -640 0 0 {name=MP8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -670 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2220 -640 0 0 {name=l106 lab=pz}
C {lab_pin.sym} 2260 -610 0 1 {name=l107 lab=z}
C {lab_pin.sym} 2260 -640 0 1 {name=l108 lab=VDD}
T {4x sets the threshold} 2290 -650 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -480 0 0 {name=MN8 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -510 0 1 {name=l109 lab=pz}
C {lab_pin.sym} 1920 -480 0 0 {name=l110 lab=d2}
C {lab_pin.sym} 1960 -450 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1960 -480 0 1 {name=l112 lab=VSS}
T {as MN4} 1990 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -480 0 0 {name=MN7 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -510 0 1 {name=l113 lab=z}
C {lab_pin.sym} 2220 -480 0 0 {name=l114 lab=d1}
C {lab_pin.sym} 2260 -450 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2260 -480 0 1 {name=l116 lab=VSS}
T {as MN3} 2290 -490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 0 {name=MP22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 1 {name=l117 lab=bst}
C {lab_pin.sym} 1320 -300 0 0 {name=l118 lab=y}
C {lab_pin.sym} 1360 -270 0 1 {name=l119 lab=na}
C {lab_pin.sym} 1360 -300 0 1 {name=l120 lab=VDD}
T {small, boost into na} 1390 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -300 0 0 {name=MP23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 1 {name=l121 lab=bst}
C {lab_pin.sym} 1620 -300 0 0 {name=l122 lab=z}
C {lab_pin.sym} 1660 -270 0 1 {name=l123 lab=n1}
C {lab_pin.sym} 1660 -300 0 1 {name=l124 lab=VDD}
T {small, boost into n1} 1690 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 40 120 0 0 {name=MP24 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 20 120 0 0 {name=l126 lab=IB}
C {lab_pin.sym} 60 150 0 1 {name=l127 lab=OUT}
C {lab_pin.sym} 60 120 0 1 {name=l128 lab=VDD}
T {16 uA, output pole above the x1000 crossover} 90 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 40 240 0 0 {name=MN11 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 1 {name=l129 lab=OUT}
C {lab_pin.sym} 20 240 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 60 270 0 1 {name=l131 lab=x}
C {lab_pin.sym} 60 240 0 1 {name=l132 lab=VSS}
T {W/L 0.5, saturates near 20 uA} 90 230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 40 360 0 0 {name=MN10 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l133 lab=x}
C {lab_pin.sym} 20 360 0 0 {name=l134 lab=n1}
C {lab_pin.sym} 60 390 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 60 360 0 1 {name=l136 lab=VSS}
T {short L, small gate load on n1} 90 350 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 360 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 330 0 1 {name=l137 lab=n1}
C {lab_pin.sym} 400 390 0 1 {name=l138 lab=VSS}
T {n1 wire} 430 350 0 0 0.2 0.2 {}

T {x1} 800 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=MN30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l139 lab=a0}
C {lab_pin.sym} 820 120 0 0 {name=l140 lab=SEL0}
C {lab_pin.sym} 860 150 0 1 {name=l141 lab=n1}
C {lab_pin.sym} 860 120 0 1 {name=l142 lab=VSS}
T {minimum, n1 side} 890 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 230 0 0 {name=C0 model=cap_cmim w=200e-6 l=200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l143 lab=a0}
C {lab_pin.sym} 860 260 0 1 {name=l144 lab=b0}
T {60 pF, zero near 4 krad/s} 890 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 860 330 0 0 {name=R0 w=0.5e-6 l=1234e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 300 0 1 {name=l145 lab=b0}
C {lab_pin.sym} 860 360 0 1 {name=l146 lab=c0}
T {4 Mohm, Kp about 5, noise limit} 890 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=MN31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l147 lab=OUT}
C {lab_pin.sym} 820 440 0 0 {name=l148 lab=SEL0}
C {lab_pin.sym} 860 470 0 1 {name=l149 lab=c0}
C {lab_pin.sym} 860 440 0 1 {name=l150 lab=VSS}
T {minimum} 890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 540 0 0 {name=MP31 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l151 lab=c0}
C {lab_pin.sym} 820 540 0 0 {name=l152 lab=selb0}
C {lab_pin.sym} 860 570 0 1 {name=l153 lab=OUT}
C {lab_pin.sym} 860 540 0 1 {name=l154 lab=VDD}
T {minimum} 890 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MP32 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l156 lab=SEL0}
C {lab_pin.sym} 860 670 0 1 {name=l157 lab=selb0}
C {lab_pin.sym} 860 640 0 1 {name=l158 lab=VDD}
T {minimum} 890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 740 0 0 {name=MN32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l159 lab=selb0}
C {lab_pin.sym} 820 740 0 0 {name=l160 lab=SEL0}
C {lab_pin.sym} 860 770 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 860 740 0 1 {name=l162 lab=VSS}
T {minimum} 890 730 0 0 0.2 0.2 {}

T {x10} 1200 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 120 0 0 {name=MN40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 90 0 1 {name=l163 lab=a1}
C {lab_pin.sym} 1220 120 0 0 {name=l164 lab=SEL1}
C {lab_pin.sym} 1260 150 0 1 {name=l165 lab=n1}
C {lab_pin.sym} 1260 120 0 1 {name=l166 lab=VSS}
T {minimum, n1 side} 1290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 230 0 0 {name=C1 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 200 0 1 {name=l167 lab=a1}
C {lab_pin.sym} 1260 260 0 1 {name=l168 lab=b1}
T {22 pF, zero near 5 krad/s} 1290 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 330 0 0 {name=R1 w=0.5e-6 l=2780e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 300 0 1 {name=l169 lab=b1}
C {lab_pin.sym} 1260 360 0 1 {name=l170 lab=c1}
T {9 Mohm, Kp about 1.1} 1290 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 330 0 0 {name=C5 model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 300 0 1 {name=l235 lab=b1}
C {lab_pin.sym} 1460 360 0 1 {name=l236 lab=c1}
T {20 fF across R1 damps the n1 resonance} 1490 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 440 0 0 {name=MN41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l171 lab=OUT}
C {lab_pin.sym} 1220 440 0 0 {name=l172 lab=SEL1}
C {lab_pin.sym} 1260 470 0 1 {name=l173 lab=c1}
C {lab_pin.sym} 1260 440 0 1 {name=l174 lab=VSS}
T {minimum} 1290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 540 0 0 {name=MP41 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l175 lab=c1}
C {lab_pin.sym} 1220 540 0 0 {name=l176 lab=selb1}
C {lab_pin.sym} 1260 570 0 1 {name=l177 lab=OUT}
C {lab_pin.sym} 1260 540 0 1 {name=l178 lab=VDD}
T {minimum} 1290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 640 0 0 {name=MP42 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 640 0 0 {name=l180 lab=SEL1}
C {lab_pin.sym} 1260 670 0 1 {name=l181 lab=selb1}
C {lab_pin.sym} 1260 640 0 1 {name=l182 lab=VDD}
T {minimum} 1290 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 740 0 0 {name=MN42 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 710 0 1 {name=l183 lab=selb1}
C {lab_pin.sym} 1220 740 0 0 {name=l184 lab=SEL1}
C {lab_pin.sym} 1260 770 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1260 740 0 1 {name=l186 lab=VSS}
T {minimum} 1290 730 0 0 0.2 0.2 {}

T {x100} 1600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 120 0 0 {name=MN50 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 90 0 1 {name=l187 lab=a2}
C {lab_pin.sym} 1620 120 0 0 {name=l188 lab=SEL2}
C {lab_pin.sym} 1660 150 0 1 {name=l189 lab=n1}
C {lab_pin.sym} 1660 120 0 1 {name=l190 lab=VSS}
T {minimum, n1 side} 1690 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 230 0 0 {name=C2 model=cap_cmim w=103e-6 l=103e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 200 0 1 {name=l191 lab=a2}
C {lab_pin.sym} 1660 260 0 1 {name=l192 lab=b2}
T {16 pF, zero near 80 krad/s} 1690 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 330 0 0 {name=R2 w=0.5e-6 l=244e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 300 0 1 {name=l193 lab=b2}
C {lab_pin.sym} 1660 360 0 1 {name=l194 lab=c2}
T {790 kohm, Kp about 0.27} 1690 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 440 0 0 {name=MN51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 410 0 1 {name=l195 lab=OUT}
C {lab_pin.sym} 1620 440 0 0 {name=l196 lab=SEL2}
C {lab_pin.sym} 1660 470 0 1 {name=l197 lab=c2}
C {lab_pin.sym} 1660 440 0 1 {name=l198 lab=VSS}
T {minimum} 1690 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 540 0 0 {name=MP51 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 510 0 1 {name=l199 lab=c2}
C {lab_pin.sym} 1620 540 0 0 {name=l200 lab=selb2}
C {lab_pin.sym} 1660 570 0 1 {name=l201 lab=OUT}
C {lab_pin.sym} 1660 540 0 1 {name=l202 lab=VDD}
T {minimum} 1690 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 640 0 0 {name=MP52 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 610 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1620 640 0 0 {name=l204 lab=SEL2}
C {lab_pin.sym} 1660 670 0 1 {name=l205 lab=selb2}
C {lab_pin.sym} 1660 640 0 1 {name=l206 lab=VDD}
T {minimum} 1690 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 740 0 0 {name=MN52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 710 0 1 {name=l207 lab=selb2}
C {lab_pin.sym} 1620 740 0 0 {name=l208 lab=SEL2}
C {lab_pin.sym} 1660 770 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1660 740 0 1 {name=l210 lab=VSS}
T {minimum} 1690 730 0 0 0.2 0.2 {}

T {x1000} 2000 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 120 0 0 {name=MN60 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 90 0 1 {name=l211 lab=a3}
C {lab_pin.sym} 2020 120 0 0 {name=l212 lab=SEL3}
C {lab_pin.sym} 2060 150 0 1 {name=l213 lab=n1}
C {lab_pin.sym} 2060 120 0 1 {name=l214 lab=VSS}
T {minimum, n1 side} 2090 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2060 230 0 0 {name=C3 model=cap_cmim w=77e-6 l=77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 200 0 1 {name=l215 lab=a3}
C {lab_pin.sym} 2060 260 0 1 {name=l216 lab=b3}
T {8.8 pF, zero near 500 krad/s} 2090 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2060 330 0 0 {name=R3 w=0.5e-6 l=70e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 300 0 1 {name=l217 lab=b3}
C {lab_pin.sym} 2060 360 0 1 {name=l218 lab=c3}
T {227 kohm, Kp about 0.16} 2090 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 440 0 0 {name=MN61 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 410 0 1 {name=l219 lab=OUT}
C {lab_pin.sym} 2020 440 0 0 {name=l220 lab=SEL3}
C {lab_pin.sym} 2060 470 0 1 {name=l221 lab=c3}
C {lab_pin.sym} 2060 440 0 1 {name=l222 lab=VSS}
T {minimum} 2090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 540 0 0 {name=MP61 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 510 0 1 {name=l223 lab=c3}
C {lab_pin.sym} 2020 540 0 0 {name=l224 lab=selb3}
C {lab_pin.sym} 2060 570 0 1 {name=l225 lab=OUT}
C {lab_pin.sym} 2060 540 0 1 {name=l226 lab=VDD}
T {minimum} 2090 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 640 0 0 {name=MP62 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 610 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2020 640 0 0 {name=l228 lab=SEL3}
C {lab_pin.sym} 2060 670 0 1 {name=l229 lab=selb3}
C {lab_pin.sym} 2060 640 0 1 {name=l230 lab=VDD}
T {minimum} 2090 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 740 0 0 {name=MN62 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 710 0 1 {name=l231 lab=selb3}
C {lab_pin.sym} 2020 740 0 0 {name=l232 lab=SEL3}
C {lab_pin.sym} 2060 770 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 2060 740 0 1 {name=l234 lab=VSS}
T {minimum} 2090 730 0 0 0.2 0.2 {}
