* two-finger unit, a single finger and a dummy, as Magic writes them
.subckt pair D S G VSS
X0 D G n_1 VSS sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.63u l=7.9u pre_layout=0
X1 n_1 G D VSS sg13_hv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.63u l=7.9u pre_layout=0
X2 n_1 G S VSS sg13_hv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=0.63u l=7.9u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0 ps=0 w=0.63u l=7.9u pre_layout=0
Cw0 G VSS 2.5e-15
Cw1 D n_1 1e-16
.ends pair
