v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS diode} 40 -140 0 0 0.3 0.3 {}
T {OTA bias sinks} 280 -140 0 0 0.3 0.3 {}
T {1 uA a unit, VGS 0.93 V, L 10 u for ro} 40 60 0 0 0.2 0.2 {}
T {4 units, 4 uA to ota_ctrl} 280 60 0 0 0.2 0.2 {}
T {4 units, 4 uA to ota_we} 480 60 0 0 0.2 0.2 {}
T {2 units, 2 uA to ota_rgc} 680 60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -200 20 0 0 {name=p4 lab=IB_CTRL}
C {iopin.sym} -200 60 0 0 {name=p5 lab=IB_WE}
C {iopin.sym} -200 100 0 0 {name=p6 lab=IB_RGC}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1[4:0] l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2[3:0] l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=IB_CTRL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3[3:0] l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=IB_WE}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4[1:0] l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=IB_RGC}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=VSS}
