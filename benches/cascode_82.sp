* wattsense least rising-side cascode current in 82 mV steps, beyond full scale

.include netlist/wattsense.spice
.include benches/frontend.inc

.save @n.xdut.xota.xm5p.nsg13_lv_nmos[ids] @n.xdut.xota.xm5n.nsg13_lv_nmos[ids]
.control
set cascode
.endc

.param vstep = 0.082
* 0.5 ns step limit, the figures are the slewing current and the settled step
.tran 0.5n 1006n
.include benches/settling.inc
.end
