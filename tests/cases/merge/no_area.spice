* a device without its drain area, for the finger-merge tests
* ota, extracted by Magic
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
.ends
