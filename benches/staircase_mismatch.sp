* wattsense staircase under mismatch: zero taken at one end of the vcore range, then the rail
* ramps to the other end, 20 cycles

.include netlist/wattsense.spice
.include benches/frontend.inc

* the rail moves 0.3 V in 1 us, six times the dvfs rate, so the ramp is shortened
.param vstart = {vcore > 0.85 ? 1.0 : 0.7}
.param vend = {1.7 - vstart}
vrail srcp 0 pwl(0 {vstart} 400n {vstart} 1400n {vend})

* shunt drop, one level a cycle, changing mid amplify phase
vdrop srcp srcn pwl(
+ 0 0 175n 0 176n 0.075 275n 0.075 276n 0.0375 375n 0.0375 376n 0 475n 0 476n 0.075
+ 575n 0.075 576n 0.0375 675n 0.0375 676n 0 775n 0 776n 0.075 875n 0.075 876n 0.0375
+ 975n 0.0375 976n 0 1075n 0 1076n 0.075 1175n 0.075 1176n 0.0375 1275n 0.0375 1276n 0
+ 1375n 0 1376n 0.075 1475n 0.075 1476n 0.0375 1575n 0.0375 1576n 0 1675n 0 1676n 0.075
+ 1775n 0.075 1776n 0.0375 1875n 0.0375 1876n 0)

vphi1 phi1s 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vpd pds 0 0
vpre pres 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)

.save v(phi1) v(phi2) v(srcp) v(srcn) v(voutp) v(voutn) v(vcm)
+ v(xadc.topp) v(xadc.botp) v(xadc.topn) v(xadc.botn)
.tran 0.1n 2002n

.control
run
let vind = v(srcp) - v(srcn)
let vadc = v(xadc.topp) - v(xadc.botp) - v(xadc.topn) + v(xadc.botn)
let vocm = (v(voutp) + v(voutn)) / 2
let phi1 = v(phi1)
let phi2 = v(phi2)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata staircase.txt phi1 phi2 vind vadc vocm vcm
.endc
.end
