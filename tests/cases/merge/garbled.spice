* a garbled width, for the finger-merge tests
* ota, extracted by Magic
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2q l=0.5u pre_layout=0
.ends
