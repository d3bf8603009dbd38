v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -980 0 0 0.3 0.3 {}
C {iopin.sym} -400 -930 0 0 {name=p1 lab=WE}
C {iopin.sym} -400 -890 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -850 0 0 {name=p3 lab=IOUT}
C {iopin.sym} -400 -810 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -400 -770 0 0 {name=p5 lab=G0}
C {iopin.sym} -400 -730 0 0 {name=p6 lab=G1}
C {iopin.sym} -400 -690 0 0 {name=p7 lab=G2}
C {iopin.sym} -400 -650 0 0 {name=p8 lab=G3}
C {iopin.sym} -400 -610 0 0 {name=p9 lab=VSS}

T {Each range is sized at 10 % of its full scale (100 nA in the small device, gm/ID 5.7 at tt).} -40 -1000 0 0 0.25 0.25 {}
T {Units and segments are separate instances because copies made with m share one mismatch draw.} -40 -975 0 0 0.25 0.25 {}
T {Both sides of every ratio use identical fingers, because the model scales beta and VT with the finger width.} -40 -950 0 0 0.25 0.25 {}
T {The cell has no wire loads of its own: they come from the extracted layout.} -40 -925 0 0 0.25 0.25 {}

T {range x1} -40 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -800 0 0 {name=MI0[7:0] l=8.84u w=1.41u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=WE,x1_in[6:0]}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=G0}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=x1_in[6:0],VSS}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VSS}
T {input, same device as the output} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -800 0 0 {name=MO0[7:0] l=8.84u w=1.41u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -830 0 1 {name=l5 lab=X,x1_out[6:0]}
C {lab_pin.sym} 1080 -800 0 0 {name=l6 lab=G0}
C {lab_pin.sym} 1120 -770 0 1 {name=l7 lab=x1_out[6:0],VSS}
C {lab_pin.sym} 1120 -800 0 1 {name=l8 lab=VSS}
T {W 1.41 L 70.7 in 8 segments, 100 um2 for the 10 nA row at 70 C} 1140 -860 0 0 0.2 0.2 {}

T {range x10} -40 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MI1A[9:0] l=8.25u w=0.66u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l9 lab=WE}
C {lab_pin.sym} -20 -500 0 0 {name=l10 lab=G1}
C {lab_pin.sym} 20 -470 0 1 {name=l11 lab=x10_a[9:0]}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -500 0 0 {name=MI1B[9:0] l=8.25u w=0.66u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -530 0 1 {name=l13 lab=x10_a[9:0]}
C {lab_pin.sym} 230 -500 0 0 {name=l14 lab=G1}
C {lab_pin.sym} 270 -470 0 1 {name=l15 lab=x10_b[9:0]}
C {lab_pin.sym} 270 -500 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -500 0 0 {name=MI1C[9:0] l=8.25u w=0.66u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l17 lab=x10_b[9:0]}
C {lab_pin.sym} 480 -500 0 0 {name=l18 lab=G1}
C {lab_pin.sym} 520 -470 0 1 {name=l19 lab=x10_c[9:0]}
C {lab_pin.sym} 520 -500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -500 0 0 {name=MI1D[9:0] l=8.25u w=0.66u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -530 0 1 {name=l21 lab=x10_c[9:0]}
C {lab_pin.sym} 730 -500 0 0 {name=l22 lab=G1}
C {lab_pin.sym} 770 -470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 770 -500 0 1 {name=l24 lab=VSS}
T {input, 10 units of 4 segments} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -500 0 0 {name=MO1[3:0] l=8.25u w=0.66u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l25 lab=X,x10_out[2:0]}
C {lab_pin.sym} 1080 -500 0 0 {name=l26 lab=G1}
C {lab_pin.sym} 1120 -470 0 1 {name=l27 lab=x10_out[2:0],VSS}
C {lab_pin.sym} 1120 -500 0 1 {name=l28 lab=VSS}
T {W 0.66 L 33 in 4 segments, 22 um2 for 1.15 % at N = 10} 1140 -560 0 0 0.2 0.2 {}

T {range x100} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MI2A[9:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=WE}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=G2}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=x100_a[9:0]}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -200 0 0 {name=MI2B[9:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l33 lab=x100_a[9:0]}
C {lab_pin.sym} 230 -200 0 0 {name=l34 lab=G2}
C {lab_pin.sym} 270 -170 0 1 {name=l35 lab=x100_b[9:0]}
C {lab_pin.sym} 270 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MI2C[9:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l37 lab=x100_b[9:0]}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=G2}
C {lab_pin.sym} 520 -170 0 1 {name=l39 lab=x100_c[9:0]}
C {lab_pin.sym} 520 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -200 0 0 {name=MI2D[9:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l41 lab=x100_c[9:0]}
C {lab_pin.sym} 730 -200 0 0 {name=l42 lab=G2}
C {lab_pin.sym} 770 -170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 770 -200 0 1 {name=l44 lab=VSS}
T {input, 10 units of 10 fingers, finger W 0.63} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=MO2[3:0] l=7.9u w=0.63u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l45 lab=X,x100_out[2:0]}
C {lab_pin.sym} 1080 -200 0 0 {name=l46 lab=G2}
C {lab_pin.sym} 1120 -170 0 1 {name=l47 lab=x100_out[2:0],VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l48 lab=VSS}
T {W 0.63 L 31.6 in 4 segments, 19.9 um2 for 1.15 % at N = 100, W on the 5 nm grid} 1140 -260 0 0 0.2 0.2 {}

T {range x1000} -40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MI3A[99:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l49 lab=WE}
C {lab_pin.sym} -20 100 0 0 {name=l50 lab=G3}
C {lab_pin.sym} 20 130 0 1 {name=l51 lab=x1000_a[99:0]}
C {lab_pin.sym} 20 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=MI3B[99:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l53 lab=x1000_a[99:0]}
C {lab_pin.sym} 230 100 0 0 {name=l54 lab=G3}
C {lab_pin.sym} 270 130 0 1 {name=l55 lab=x1000_b[99:0]}
C {lab_pin.sym} 270 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MI3C[99:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l57 lab=x1000_b[99:0]}
C {lab_pin.sym} 480 100 0 0 {name=l58 lab=G3}
C {lab_pin.sym} 520 130 0 1 {name=l59 lab=x1000_c[99:0]}
C {lab_pin.sym} 520 100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 100 0 0 {name=MI3D[99:0] l=7.9u w=6.3u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l61 lab=x1000_c[99:0]}
C {lab_pin.sym} 730 100 0 0 {name=l62 lab=G3}
C {lab_pin.sym} 770 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l64 lab=VSS}
T {input, 100 units of 10 fingers, finger W 0.63} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MO3[3:0] l=7.9u w=0.63u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l65 lab=X,x1000_out[2:0]}
C {lab_pin.sym} 1080 100 0 0 {name=l66 lab=G3}
C {lab_pin.sym} 1120 130 0 1 {name=l67 lab=x1000_out[2:0],VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l68 lab=VSS}
T {same small device as x100} 1140 40 0 0 0.2 0.2 {}

T {cascode} 1460 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -500 0 0 {name=MC l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l69 lab=IOUT}
C {lab_pin.sym} 1480 -500 0 0 {name=l70 lab=VCAS}
C {lab_pin.sym} 1520 -470 0 1 {name=l71 lab=X}
C {lab_pin.sym} 1520 -500 0 1 {name=l72 lab=VSS}
T {W/L 20 keeps VCAS at 2.73 V for 1 uA at ss, 0 C, VSB 1.7 V} 1540 -560 0 0 0.2 0.2 {}
