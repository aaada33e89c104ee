* wattsense settling: output steps 0 to 300 mV and back, amplify phase stretched to 400 ns

.include netlist/wattsense.spice
.include benches/frontend.inc

.param vstep = 0.075
.include benches/settling.inc
.end
