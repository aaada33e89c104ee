* a small cell written for the finger-merge tests, in the form Magic extracts
* ota, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X6 vdd g a vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X7 vdd vdd vdd vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X9 a b cap_cmim l=10u w=10u
C0 a vss 1.5e-15
C1 g b 2f
.ends
