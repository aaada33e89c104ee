* wattsense wake-up: from the powered-down operating point, ctrl releases pd and holds preset for 6 cycles

.include netlist/wattsense.spice
.include benches/frontend.inc

vrail srcp 0 {vcore}
vdrop srcp srcn 0.0375

vphi1 phi1s 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)

* the routed sequencer on phi1 and vdda drives pds, pres and zeros, which frontend.inc takes on
* through its 50 ohm to pd, preset and zero. rst_n is low in the operating point, so pd and preset
* start high, and ctrl releases pd on the phi1 rise at 100 ns
vrstn rstns 0 pwl(0 0 20n 0 20.2n {vdd})
ven ens 0 pwl(0 0 90n 0 90.2n {vdd})
rrstn rstns rst_n 1k
renable ens en 1k
vcal cal 0 0
xctrl phi1 rst_n en cal pds pres valid cal_flag zeros vdda vssa ctrl

* the powered-down operating point: the power-down clamps hold vbn, vbnc and vcmi low and vbp and
* vbpc high, and the summing nodes follow vcmi through their switches. without these starting
* values the solver's source stepping sends the reference current through the cmfb switches at
* ss_cold, or finds no level for the summing nodes, and does not converge
.nodeset v(xdut.vbn)=0 v(xdut.vbnc)=0 v(xdut.vcmi)=0 v(xdut.vbp)={vdd} v(xdut.vbpc)={vdd}
+ v(xdut.sump)=0 v(xdut.sumn)=0

.save v(phi1) v(phi2) v(srcp) v(srcn) v(voutp) v(voutn) v(vcm) v(valid) v(pd) v(preset)
+ v(xadc.topp) v(xadc.botp) v(xadc.topn) v(xadc.botn)
* 1 ns step limit, the held samples are read between edges
.tran 1n 2402n

.control
* no transient operating point: a failed one must stop the run, because it would leave
* ctrl's flip-flops between states instead of in the powered-down state
optran 1 1 1 0 10u 0
run
let vind = v(srcp) - v(srcn)
let vadc = v(xadc.topp) - v(xadc.botp) - v(xadc.topn) + v(xadc.botn)
let vocm = (v(voutp) + v(voutn)) / 2
let phi1 = v(phi1)
let phi2 = v(phi2)
let vcm = v(vcm)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
wrdata startup.txt phi1 phi2 vind vadc vocm vcm valid
.endc
.end
