* wattsense output clamp in phi1: the input pair's gm times the reset gates' resistance

.control
set clamp
.endc

.include benches/offset.inc
.end
