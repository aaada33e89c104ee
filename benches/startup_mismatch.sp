* wattsense wake-up under mismatch: from the powered-down operating point, pd released with preset for 6 cycles

.include netlist/wattsense.spice
.include benches/frontend.inc

vrail srcp 0 {vcore}
vdrop srcp srcn 0.0375

vphi1 phi1s 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vpd pds 0 pwl(0 {vdd} 99.8n {vdd} 100n 0)
vpre pres 0 pwl(0 {vdd} 700n {vdd} 700.2n 0)
vzero zeros 0 0

* the powered-down operating point: the power-down clamps hold vbn, vbnc and vcmi low and vbp and
* vbpc high, and the summing nodes follow vcmi through their switches. without these starting
* values the solver's source stepping sends the reference current through the cmfb switches at
* ss_cold, or finds no level for the summing nodes, and does not converge
.nodeset v(xdut.vbn)=0 v(xdut.vbnc)=0 v(xdut.vcmi)=0 v(xdut.vbp)={vdd} v(xdut.vbpc)={vdd}
+ v(xdut.sump)=0 v(xdut.sumn)=0

.save v(phi1) v(phi2) v(srcp) v(srcn) v(voutp) v(voutn) v(vcm)
+ v(xadc.topp) v(xadc.botp) v(xadc.topn) v(xadc.botn)
* 1 ns step limit, the held samples are read between edges
.tran 1n 2802n

.control
* no transient operating point, so that a failed one stops the run instead of starting it
* from a state that is not the powered-down one
optran 1 1 1 0 10u 0
run
let vind = v(srcp) - v(srcn)
let vadc = v(xadc.topp) - v(xadc.botp) - v(xadc.topn) + v(xadc.botn)
let vocm = (v(voutp) + v(voutn)) / 2
let phi1 = v(phi1)
let phi2 = v(phi2)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata startup.txt phi1 phi2 vind vadc vocm vcm
.endc
.end
