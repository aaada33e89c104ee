* wattsense settling: output steps 0 to 300 mV and back, amplify phase stretched to 400 ns

.include netlist/wattsense.spice
.include benches/frontend.inc

.param vstep = 0.075
* 0.2 ns step limit, the settling time is read to about 0.02 ns
.tran 0.2n 1006n
.include benches/settling.inc
.end
