* a device of two fingers in one line, which Magic does not write, for the finger-merge tests
* ota, extracted by Magic
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u ng=2 pre_layout=0
.ends
