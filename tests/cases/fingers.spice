* three-finger pair, a dummy, a two-finger varactor and a wire, written as Magic writes them
.subckt pair a b g t vdd vss
X0 a g t vss sg13_lv_nmos ad=2p pd=9u as=3p ps=11u w=4u l=0.2u pre_layout=0
X1 t g a vss sg13_lv_nmos ad=0.5p pd=2u as=1p ps=5u w=4u l=0.2u pre_layout=0
X2 a g t vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=4u l=0.2u pre_layout=0
X3 a g t vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.3u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.2u pre_layout=0
X5 vdd b vdd vdd sg13_lv_pmos ad=6p pd=20u as=0 ps=0 w=2.5u l=0.5u pre_layout=0
X6 vdd b vdd vdd sg13_lv_pmos ad=2p pd=8u as=0 ps=0 w=2.5u l=0.5u pre_layout=0
X7 a b vss cap_cmim l=9.9u w=9.9u
Cw0 a b 1.5e-15
.ends pair
