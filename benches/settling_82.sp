* wattsense settling beyond full scale: 82 mV steps, for the least rising-side cascode current

.include netlist/wattsense.spice
.include benches/frontend.inc

.param vstep = 0.082
.include benches/settling.inc
.end
