* a netlist that no extraction wrote, for the finger-merge tests
.subckt pair a g vss
xm1 a g vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends
