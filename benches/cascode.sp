* wattsense least rising-side cascode current in full-scale steps

.include netlist/wattsense.spice
.include benches/frontend.inc

.save @n.xdut.xota.xm5p.nsg13_lv_nmos[ids] @n.xdut.xota.xm5n.nsg13_lv_nmos[ids]
.control
set cascode
.endc

.param vstep = 0.075
.include benches/settling.inc
.end
