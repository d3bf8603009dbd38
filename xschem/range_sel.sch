v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifters} 0 -1160 0 0 0.3 0.3 {}
T {Gray decoder} 1000 -1160 0 0 0.3 0.3 {}
T {Two decoders share each top device, so q0 and q1 never float.} 1000 -680 0 0 0.2 0.2 {}
T {enable filter and gate switch, one column per range} 0 -560 0 0 0.3 0.3 {}
T {A range is enabled only after its code has held for about 40 ns, which hides the shifter skew
of a two-bit change. It is released about 250 ns after its code goes away, so the new gate
is joined to GIN before the old one is cut off.} 0 -530 0 0 0.2 0.2 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1060 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -1020 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -980 0 0 {name=p4 lab=RNG0}
C {iopin.sym} -400 -940 0 0 {name=p5 lab=RNG1}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=GIN}
C {iopin.sym} -400 -860 0 0 {name=p7 lab=G0}
C {iopin.sym} -400 -820 0 0 {name=p8 lab=G1}
C {iopin.sym} -400 -780 0 0 {name=p9 lab=G2}
C {iopin.sym} -400 -740 0 0 {name=p10 lab=G3}
C {iopin.sym} -400 -700 0 0 {name=p11 lab=SEL0}
C {iopin.sym} -400 -660 0 0 {name=p12 lab=SEL1}
C {iopin.sym} -400 -620 0 0 {name=p13 lab=SEL2}
C {iopin.sym} -400 -580 0 0 {name=p14 lab=SEL3}

T {RNG0} 0 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -1040 0 0 {name=MP0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1070 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 20 -1040 0 0 {name=l2 lab=RNG0}
C {lab_pin.sym} 60 -1010 0 1 {name=l3 lab=r0b}
C {lab_pin.sym} 60 -1040 0 1 {name=l4 lab=VDDD}
T {wide, low VGS at 1.08 V} 90 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -940 0 0 {name=MN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -970 0 1 {name=l5 lab=r0b}
C {lab_pin.sym} 20 -940 0 0 {name=l6 lab=RNG0}
C {lab_pin.sym} 60 -910 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 -940 0 1 {name=l8 lab=VSS}
T {minimum} 90 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -940 0 0 {name=MN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -970 0 1 {name=l9 lab=ab}
C {lab_pin.sym} 320 -940 0 0 {name=l10 lab=RNG0}
C {lab_pin.sym} 360 -910 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 360 -940 0 1 {name=l12 lab=VSS}
T {wide, beats MP1 from 1.08 V} 390 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -940 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -970 0 1 {name=l13 lab=a}
C {lab_pin.sym} 620 -940 0 0 {name=l14 lab=r0b}
C {lab_pin.sym} 660 -910 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 660 -940 0 1 {name=l16 lab=VSS}
T {as MN1} 690 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -1040 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -1070 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 320 -1040 0 0 {name=l18 lab=a}
C {lab_pin.sym} 360 -1010 0 1 {name=l19 lab=ab}
C {lab_pin.sym} 360 -1040 0 1 {name=l20 lab=VDD}
T {weak, long L} 390 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -1040 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1070 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -1040 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 660 -1010 0 1 {name=l23 lab=a}
C {lab_pin.sym} 660 -1040 0 1 {name=l24 lab=VDD}
T {as MP1} 690 -1050 0 0 0.2 0.2 {}

T {RNG1} 0 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -740 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -770 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 20 -740 0 0 {name=l26 lab=RNG1}
C {lab_pin.sym} 60 -710 0 1 {name=l27 lab=r1b}
C {lab_pin.sym} 60 -740 0 1 {name=l28 lab=VDDD}
T {as MP0} 90 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -640 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -670 0 1 {name=l29 lab=r1b}
C {lab_pin.sym} 20 -640 0 0 {name=l30 lab=RNG1}
C {lab_pin.sym} 60 -610 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 60 -640 0 1 {name=l32 lab=VSS}
T {as MN0} 90 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -640 0 0 {name=MN4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -670 0 1 {name=l33 lab=bb}
C {lab_pin.sym} 320 -640 0 0 {name=l34 lab=RNG1}
C {lab_pin.sym} 360 -610 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 360 -640 0 1 {name=l36 lab=VSS}
T {as MN1} 390 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -640 0 0 {name=MN5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -670 0 1 {name=l37 lab=b}
C {lab_pin.sym} 620 -640 0 0 {name=l38 lab=r1b}
C {lab_pin.sym} 660 -610 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 660 -640 0 1 {name=l40 lab=VSS}
T {as MN1} 690 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -740 0 0 {name=MP4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -770 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 320 -740 0 0 {name=l42 lab=b}
C {lab_pin.sym} 360 -710 0 1 {name=l43 lab=bb}
C {lab_pin.sym} 360 -740 0 1 {name=l44 lab=VDD}
T {as MP1} 390 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -740 0 0 {name=MP5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -770 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 620 -740 0 0 {name=l46 lab=bb}
C {lab_pin.sym} 660 -710 0 1 {name=l47 lab=b}
C {lab_pin.sym} 660 -740 0 1 {name=l48 lab=VDD}
T {as MP1} 690 -750 0 0 0.2 0.2 {}

T {00, x1} 1000 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -1040 0 0 {name=MP10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1070 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 -1040 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1060 -1010 0 1 {name=l51 lab=q0}
C {lab_pin.sym} 1060 -1040 0 1 {name=l52 lab=VDD}
T {minimum, also feeds MP17} 1090 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -940 0 0 {name=MP11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -970 0 1 {name=l53 lab=q0}
C {lab_pin.sym} 1020 -940 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1060 -910 0 1 {name=l55 lab=k0}
C {lab_pin.sym} 1060 -940 0 1 {name=l56 lab=VDD}
T {minimum} 1090 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -840 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -870 0 1 {name=l57 lab=k0}
C {lab_pin.sym} 1020 -840 0 0 {name=l58 lab=a}
C {lab_pin.sym} 1060 -810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 -840 0 1 {name=l60 lab=VSS}
T {minimum} 1090 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -740 0 0 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -770 0 1 {name=l61 lab=k0}
C {lab_pin.sym} 1020 -740 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1060 -710 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 -740 0 1 {name=l64 lab=VSS}
T {minimum} 1090 -750 0 0 0.2 0.2 {}

T {01, x10} 1400 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -1040 0 0 {name=MP12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1420 -1040 0 0 {name=l66 lab=ab}
C {lab_pin.sym} 1460 -1010 0 1 {name=l67 lab=q1}
C {lab_pin.sym} 1460 -1040 0 1 {name=l68 lab=VDD}
T {minimum, also feeds MP15} 1490 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -940 0 0 {name=MP13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -970 0 1 {name=l69 lab=q1}
C {lab_pin.sym} 1420 -940 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1460 -910 0 1 {name=l71 lab=k1}
C {lab_pin.sym} 1460 -940 0 1 {name=l72 lab=VDD}
T {minimum} 1490 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -840 0 0 {name=MN12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -870 0 1 {name=l73 lab=k1}
C {lab_pin.sym} 1420 -840 0 0 {name=l74 lab=ab}
C {lab_pin.sym} 1460 -810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1460 -840 0 1 {name=l76 lab=VSS}
T {minimum} 1490 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -740 0 0 {name=MN13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -770 0 1 {name=l77 lab=k1}
C {lab_pin.sym} 1420 -740 0 0 {name=l78 lab=b}
C {lab_pin.sym} 1460 -710 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1460 -740 0 1 {name=l80 lab=VSS}
T {minimum} 1490 -750 0 0 0.2 0.2 {}

T {11, x100} 1800 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -940 0 0 {name=MP15 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -970 0 1 {name=l85 lab=q1}
C {lab_pin.sym} 1820 -940 0 0 {name=l86 lab=bb}
C {lab_pin.sym} 1860 -910 0 1 {name=l87 lab=k2}
C {lab_pin.sym} 1860 -940 0 1 {name=l88 lab=VDD}
T {minimum} 1890 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -840 0 0 {name=MN14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -870 0 1 {name=l89 lab=k2}
C {lab_pin.sym} 1820 -840 0 0 {name=l90 lab=ab}
C {lab_pin.sym} 1860 -810 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1860 -840 0 1 {name=l92 lab=VSS}
T {minimum} 1890 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -740 0 0 {name=MN15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -770 0 1 {name=l93 lab=k2}
C {lab_pin.sym} 1820 -740 0 0 {name=l94 lab=bb}
C {lab_pin.sym} 1860 -710 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1860 -740 0 1 {name=l96 lab=VSS}
T {minimum} 1890 -750 0 0 0.2 0.2 {}

T {10, x1000} 2200 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -940 0 0 {name=MP17 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -970 0 1 {name=l101 lab=q0}
C {lab_pin.sym} 2220 -940 0 0 {name=l102 lab=bb}
C {lab_pin.sym} 2260 -910 0 1 {name=l103 lab=k3}
C {lab_pin.sym} 2260 -940 0 1 {name=l104 lab=VDD}
T {minimum} 2290 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -840 0 0 {name=MN16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -870 0 1 {name=l105 lab=k3}
C {lab_pin.sym} 2220 -840 0 0 {name=l106 lab=a}
C {lab_pin.sym} 2260 -810 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2260 -840 0 1 {name=l108 lab=VSS}
T {minimum} 2290 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -740 0 0 {name=MN17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -770 0 1 {name=l109 lab=k3}
C {lab_pin.sym} 2220 -740 0 0 {name=l110 lab=bb}
C {lab_pin.sym} 2260 -710 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2260 -740 0 1 {name=l112 lab=VSS}
T {minimum} 2290 -750 0 0 0.2 0.2 {}

T {x1} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -420 0 0 {name=MP20 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -450 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 20 -420 0 0 {name=l114 lab=k0}
C {lab_pin.sym} 60 -390 0 1 {name=l115 lab=u0}
C {lab_pin.sym} 60 -420 0 1 {name=l116 lab=VDD}
T {minimum} 90 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -420 0 0 {name=R0 w=0.5e-6 l=370e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -450 0 1 {name=l117 lab=u0}
C {lab_pin.sym} 400 -390 0 1 {name=l118 lab=m0}
T {1.2 Mohm, release delay} 430 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -300 0 0 {name=MN20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -330 0 1 {name=l119 lab=v0}
C {lab_pin.sym} 20 -300 0 0 {name=l120 lab=k0}
C {lab_pin.sym} 60 -270 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 60 -300 0 1 {name=l122 lab=VSS}
T {minimum} 90 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=R1 w=0.5e-6 l=62e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l123 lab=v0}
C {lab_pin.sym} 400 -270 0 1 {name=l124 lab=m0}
T {200 kohm, enable delay} 430 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -180 0 0 {name=C0 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l125 lab=m0}
C {lab_pin.sym} 400 -150 0 1 {name=l126 lab=VSS}
T {0.25 pF} 430 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -180 0 0 {name=MP21 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -210 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l128 lab=m0}
C {lab_pin.sym} 60 -150 0 1 {name=l129 lab=SEL0}
C {lab_pin.sym} 60 -180 0 1 {name=l130 lab=VDD}
T {minimum} 90 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -60 0 0 {name=MN21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -90 0 1 {name=l131 lab=SEL0}
C {lab_pin.sym} 20 -60 0 0 {name=l132 lab=m0}
C {lab_pin.sym} 60 -30 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 60 -60 0 1 {name=l134 lab=VSS}
T {minimum} 90 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 60 0 0 {name=MP22 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l136 lab=SEL0}
C {lab_pin.sym} 60 90 0 1 {name=l137 lab=n0}
C {lab_pin.sym} 60 60 0 1 {name=l138 lab=VDD}
T {minimum} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 180 0 0 {name=MN22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l139 lab=n0}
C {lab_pin.sym} 20 180 0 0 {name=l140 lab=SEL0}
C {lab_pin.sym} 60 210 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 60 180 0 1 {name=l142 lab=VSS}
T {minimum} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 300 0 0 {name=MN23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 270 0 1 {name=l143 lab=GIN}
C {lab_pin.sym} 20 300 0 0 {name=l144 lab=SEL0}
C {lab_pin.sym} 60 330 0 1 {name=l145 lab=G0}
C {lab_pin.sym} 60 300 0 1 {name=l146 lab=VSS}
T {1 pF load} 90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 420 0 0 {name=MP23 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l147 lab=GIN}
C {lab_pin.sym} 20 420 0 0 {name=l148 lab=n0}
C {lab_pin.sym} 60 450 0 1 {name=l149 lab=G0}
C {lab_pin.sym} 60 420 0 1 {name=l150 lab=VDD}
T {1 pF load} 90 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 540 0 0 {name=MN24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 510 0 1 {name=l151 lab=G0}
C {lab_pin.sym} 20 540 0 0 {name=l152 lab=n0}
C {lab_pin.sym} 60 570 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 60 540 0 1 {name=l154 lab=VSS}
T {pull-down} 90 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 540 0 0 {name=C10 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 400 510 0 1 {name=l155 lab=G0}
C {lab_pin.sym} 400 570 0 1 {name=l156 lab=VSS}
T {G0 wire} 430 530 0 0 0.2 0.2 {}

T {x10} 600 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -420 0 0 {name=MP30 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -450 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 620 -420 0 0 {name=l158 lab=k1}
C {lab_pin.sym} 660 -390 0 1 {name=l159 lab=u1}
C {lab_pin.sym} 660 -420 0 1 {name=l160 lab=VDD}
T {minimum} 690 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -420 0 0 {name=R2 w=0.5e-6 l=370e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -450 0 1 {name=l161 lab=u1}
C {lab_pin.sym} 1000 -390 0 1 {name=l162 lab=m1}
T {as R0} 1030 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -300 0 0 {name=MN30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l163 lab=v1}
C {lab_pin.sym} 620 -300 0 0 {name=l164 lab=k1}
C {lab_pin.sym} 660 -270 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 660 -300 0 1 {name=l166 lab=VSS}
T {minimum} 690 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R3 w=0.5e-6 l=62e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l167 lab=v1}
C {lab_pin.sym} 1000 -270 0 1 {name=l168 lab=m1}
T {as R1} 1030 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -180 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l169 lab=m1}
C {lab_pin.sym} 1000 -150 0 1 {name=l170 lab=VSS}
T {0.25 pF} 1030 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 0 {name=MP31 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -210 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 620 -180 0 0 {name=l172 lab=m1}
C {lab_pin.sym} 660 -150 0 1 {name=l173 lab=SEL1}
C {lab_pin.sym} 660 -180 0 1 {name=l174 lab=VDD}
T {minimum} 690 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -60 0 0 {name=MN31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l175 lab=SEL1}
C {lab_pin.sym} 620 -60 0 0 {name=l176 lab=m1}
C {lab_pin.sym} 660 -30 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 660 -60 0 1 {name=l178 lab=VSS}
T {minimum} 690 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 60 0 0 {name=MP32 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l180 lab=SEL1}
C {lab_pin.sym} 660 90 0 1 {name=l181 lab=n1}
C {lab_pin.sym} 660 60 0 1 {name=l182 lab=VDD}
T {minimum} 690 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 0 {name=MN32 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l183 lab=n1}
C {lab_pin.sym} 620 180 0 0 {name=l184 lab=SEL1}
C {lab_pin.sym} 660 210 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 660 180 0 1 {name=l186 lab=VSS}
T {minimum} 690 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MN33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l187 lab=GIN}
C {lab_pin.sym} 620 300 0 0 {name=l188 lab=SEL1}
C {lab_pin.sym} 660 330 0 1 {name=l189 lab=G1}
C {lab_pin.sym} 660 300 0 1 {name=l190 lab=VSS}
T {1.2 pF load} 690 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 420 0 0 {name=MP33 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 390 0 1 {name=l191 lab=GIN}
C {lab_pin.sym} 620 420 0 0 {name=l192 lab=n1}
C {lab_pin.sym} 660 450 0 1 {name=l193 lab=G1}
C {lab_pin.sym} 660 420 0 1 {name=l194 lab=VDD}
T {1.2 pF load} 690 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=MN34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l195 lab=G1}
C {lab_pin.sym} 620 540 0 0 {name=l196 lab=n1}
C {lab_pin.sym} 660 570 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 660 540 0 1 {name=l198 lab=VSS}
T {pull-down} 690 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 540 0 0 {name=C11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l199 lab=G1}
C {lab_pin.sym} 1000 570 0 1 {name=l200 lab=VSS}
T {G1 wire} 1030 530 0 0 0.2 0.2 {}

T {x100} 1200 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -420 0 0 {name=MP40 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -450 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1220 -420 0 0 {name=l202 lab=k2}
C {lab_pin.sym} 1260 -390 0 1 {name=l203 lab=u2}
C {lab_pin.sym} 1260 -420 0 1 {name=l204 lab=VDD}
T {minimum} 1290 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -420 0 0 {name=R4 w=0.5e-6 l=370e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -450 0 1 {name=l205 lab=u2}
C {lab_pin.sym} 1600 -390 0 1 {name=l206 lab=m2}
T {as R0} 1630 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -300 0 0 {name=MN40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l207 lab=v2}
C {lab_pin.sym} 1220 -300 0 0 {name=l208 lab=k2}
C {lab_pin.sym} 1260 -270 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1260 -300 0 1 {name=l210 lab=VSS}
T {minimum} 1290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -300 0 0 {name=R5 w=0.5e-6 l=62e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l211 lab=v2}
C {lab_pin.sym} 1600 -270 0 1 {name=l212 lab=m2}
T {as R1} 1630 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -180 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -210 0 1 {name=l213 lab=m2}
C {lab_pin.sym} 1600 -150 0 1 {name=l214 lab=VSS}
T {0.25 pF} 1630 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -180 0 0 {name=MP41 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -210 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1220 -180 0 0 {name=l216 lab=m2}
C {lab_pin.sym} 1260 -150 0 1 {name=l217 lab=SEL2}
C {lab_pin.sym} 1260 -180 0 1 {name=l218 lab=VDD}
T {minimum} 1290 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -60 0 0 {name=MN41 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -90 0 1 {name=l219 lab=SEL2}
C {lab_pin.sym} 1220 -60 0 0 {name=l220 lab=m2}
C {lab_pin.sym} 1260 -30 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1260 -60 0 1 {name=l222 lab=VSS}
T {minimum} 1290 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 60 0 0 {name=MP42 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l224 lab=SEL2}
C {lab_pin.sym} 1260 90 0 1 {name=l225 lab=n2}
C {lab_pin.sym} 1260 60 0 1 {name=l226 lab=VDD}
T {minimum} 1290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 180 0 0 {name=MN42 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 150 0 1 {name=l227 lab=n2}
C {lab_pin.sym} 1220 180 0 0 {name=l228 lab=SEL2}
C {lab_pin.sym} 1260 210 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1260 180 0 1 {name=l230 lab=VSS}
T {minimum} 1290 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 300 0 0 {name=MN43 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l231 lab=GIN}
C {lab_pin.sym} 1220 300 0 0 {name=l232 lab=SEL2}
C {lab_pin.sym} 1260 330 0 1 {name=l233 lab=G2}
C {lab_pin.sym} 1260 300 0 1 {name=l234 lab=VSS}
T {9 pF load} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 420 0 0 {name=MP43 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l235 lab=GIN}
C {lab_pin.sym} 1220 420 0 0 {name=l236 lab=n2}
C {lab_pin.sym} 1260 450 0 1 {name=l237 lab=G2}
C {lab_pin.sym} 1260 420 0 1 {name=l238 lab=VDD}
T {9 pF load} 1290 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 540 0 0 {name=MN44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l239 lab=G2}
C {lab_pin.sym} 1220 540 0 0 {name=l240 lab=n2}
C {lab_pin.sym} 1260 570 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1260 540 0 1 {name=l242 lab=VSS}
T {pull-down} 1290 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 540 0 0 {name=C12 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 510 0 1 {name=l243 lab=G2}
C {lab_pin.sym} 1600 570 0 1 {name=l244 lab=VSS}
T {G2 wire} 1630 530 0 0 0.2 0.2 {}

T {x1000} 1800 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -420 0 0 {name=MP50 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -450 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 1820 -420 0 0 {name=l246 lab=k3}
C {lab_pin.sym} 1860 -390 0 1 {name=l247 lab=u3}
C {lab_pin.sym} 1860 -420 0 1 {name=l248 lab=VDD}
T {minimum} 1890 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 -420 0 0 {name=R6 w=0.5e-6 l=370e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -450 0 1 {name=l249 lab=u3}
C {lab_pin.sym} 2200 -390 0 1 {name=l250 lab=m3}
T {as R0} 2230 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -300 0 0 {name=MN50 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 1 {name=l251 lab=v3}
C {lab_pin.sym} 1820 -300 0 0 {name=l252 lab=k3}
C {lab_pin.sym} 1860 -270 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1860 -300 0 1 {name=l254 lab=VSS}
T {minimum} 1890 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 -300 0 0 {name=R7 w=0.5e-6 l=62e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -330 0 1 {name=l255 lab=v3}
C {lab_pin.sym} 2200 -270 0 1 {name=l256 lab=m3}
T {as R1} 2230 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -180 0 0 {name=C3 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -210 0 1 {name=l257 lab=m3}
C {lab_pin.sym} 2200 -150 0 1 {name=l258 lab=VSS}
T {0.25 pF} 2230 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -180 0 0 {name=MP51 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -210 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1820 -180 0 0 {name=l260 lab=m3}
C {lab_pin.sym} 1860 -150 0 1 {name=l261 lab=SEL3}
C {lab_pin.sym} 1860 -180 0 1 {name=l262 lab=VDD}
T {minimum} 1890 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -60 0 0 {name=MN51 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -90 0 1 {name=l263 lab=SEL3}
C {lab_pin.sym} 1820 -60 0 0 {name=l264 lab=m3}
C {lab_pin.sym} 1860 -30 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1860 -60 0 1 {name=l266 lab=VSS}
T {minimum} 1890 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 60 0 0 {name=MP52 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 30 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 1820 60 0 0 {name=l268 lab=SEL3}
C {lab_pin.sym} 1860 90 0 1 {name=l269 lab=n3}
C {lab_pin.sym} 1860 60 0 1 {name=l270 lab=VDD}
T {minimum} 1890 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 180 0 0 {name=MN52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 150 0 1 {name=l271 lab=n3}
C {lab_pin.sym} 1820 180 0 0 {name=l272 lab=SEL3}
C {lab_pin.sym} 1860 210 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 1860 180 0 1 {name=l274 lab=VSS}
T {minimum} 1890 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 300 0 0 {name=MN53 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 270 0 1 {name=l275 lab=GIN}
C {lab_pin.sym} 1820 300 0 0 {name=l276 lab=SEL3}
C {lab_pin.sym} 1860 330 0 1 {name=l277 lab=G3}
C {lab_pin.sym} 1860 300 0 1 {name=l278 lab=VSS}
T {90 pF load, pole far above the loop} 1890 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 420 0 0 {name=MP53 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 390 0 1 {name=l279 lab=GIN}
C {lab_pin.sym} 1820 420 0 0 {name=l280 lab=n3}
C {lab_pin.sym} 1860 450 0 1 {name=l281 lab=G3}
C {lab_pin.sym} 1860 420 0 1 {name=l282 lab=VDD}
T {as MN53} 1890 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 540 0 0 {name=MN54 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 510 0 1 {name=l283 lab=G3}
C {lab_pin.sym} 1820 540 0 0 {name=l284 lab=n3}
C {lab_pin.sym} 1860 570 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 1860 540 0 1 {name=l286 lab=VSS}
T {pull-down for 90 pF} 1890 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 540 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2200 510 0 1 {name=l287 lab=G3}
C {lab_pin.sym} 2200 570 0 1 {name=l288 lab=VSS}
T {G3 wire} 2230 530 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 3440 -620 0 0 {name=C14 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3440 -650 0 1 {name=l333 lab=GIN}
C {lab_pin.sym} 3440 -590 0 1 {name=l334 lab=VSS}
T {GIN wire} 3470 -630 0 0 0.2 0.2 {}
