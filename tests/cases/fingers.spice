* two cells of a small core, extracted by Magic
.subckt small OUT SRC G VSS
X0 OUT G SRC VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 SRC G OUT VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.9p pd=5u as=0.5n ps=3m w=5u l=0.3u pre_layout=0
X3 SRC VSS VSS VSS sg13_lv_nmos ad=0.7p pd=3u as=0 ps=0 w=5u l=0.3u pre_layout=0
X4 OUT G SRC VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
Cw0 OUT VSS 1.5e-15
Cw1 SRC G 2e-16
.ends small
