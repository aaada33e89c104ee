* amplify-phase circuit for the ac, stability and noise benches. it first runs clocked from a
* preset start (clk = 1, benches/reference.ngs), then its phases are held and the bench-only dc
* elements at the summing nodes, the plates and ctl set the operating point that the clocked run
* reached. they are open while it runs clocked and vanish in band once held.

.include netlist/wattsense.spice

vdd vdda 0 {vdd}
vss vssa 0 0
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 1k
iref vdda ibias 10u
vrail rail 0 {vcore}
vdropp srcp rail 0
vdropn rail srcn 0
rtapp srcp vinp 200
rtapn srcn vinn 200

* phases: clocked while clk = 1, then held in phi2, or in phi1 if a bench sets ph1 = 1
.param clk = 1
.param ph1 = 0
vphi1 phi1s 0 pulse({clk ? vdd : ph1 * vdd} {clk ? 0 : ph1 * vdd} 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2s 0 pulse({clk ? 0 : (1 - ph1) * vdd} {clk ? vdd : (1 - ph1) * vdd} 50n 0.2n 0.2n 46.8n 100n)
vpre pres 0 pwl(0 {clk * vdd} 60n {clk * vdd} 60.2n 0)
vpd pds 0 0
rphi1 phi1s phi1 50
rphi2 phi2s phi2 50
rrst phi1s rst 50
rck phi2s ck 50
rpd pds pd 50
rpre pres preset 50

vzero zero 0 0
xclk phi1 phi2 zero p1e p1eb p1d p1db p2 p2b zerob vdda vssa clkgen
xsmp vinp vinn plp pln sump sumn voutp voutn vcm vcmip vcmin p1e p1d p1db p2 p2b zero zerob vdda vssa sampler
* the zero latch in normal mode, in the clocked run's operating point and, since it is closed
* while phi1 is held, in the held one, as the clocked cycles leave it
.ic v(xsmp.zl)=0 v(xsmp.zlb)={vdd}
rdczl xsmp.zl vssa {clk ? 1e15 : 10k} noisy=0
rdczlb xsmp.zlb vdda {clk ? 1e15 : 10k} noisy=0
* ammeters on each side's summing-node switches
vqp vcmi vcmip 0
vqn vcmi vcmin 0

xota oinp oinn oap oan ctl vbp vbpc vbn vbnc xp xn yp yn gnpa gnna gppa gpna vdda vssa ota
xbn xp xn gnn gnp gnna gnpa vbp vbpc vbn vbnc vdda vssa boost_n
xbp yp yn gpn gpp gpna gppa vbp vbpc vbn vbnc vdda vssa boost_p
xcm voutp voutn vcm vbn ctl preset p1d p1db p2 p2b vdda vssa cmfb
xbs ibias pd vbp vbpc vbn vbnc vcmi vdda vssa bias
xadc voutp voutn vcm ck rst vdda vssa adc_load
xcwsp sump vssa cparasitic c=10f
xcwsn sumn vssa cparasitic c=10f
xcwcl ctl vssa cparasitic c=5f
xcwop voutp vssa cparasitic c=20f
xcwon voutn vssa cparasitic c=20f

* loop probes: series voltage and shunt current at the ota outputs and at both booster outputs
vpop oap voutp dc 0 ac 0
vpon oan voutn dc 0 ac 0
ipop 0 voutp dc 0 ac 0
ipon 0 voutn dc 0 ac 0
vpnp gnp gnpa dc 0 ac 0
vpnn gnn gnna dc 0 ac 0
ipnp 0 gnpa dc 0 ac 0
ipnn 0 gnna dc 0 ac 0
vppp gpp gppa dc 0 ac 0
vppn gpn gpna dc 0 ac 0
ippp 0 gppa dc 0 ac 0
ippn 0 gpna dc 0 ac 0

* dc ties: summing nodes to their level in the clocked circuit (vsum, set by benches/reference.ngs),
* plates to the rail, ctl to its charge-balance value
.param vsum = 0.5
vsumref sumref 0 {vsum}
rdcsp sump sumref {clk ? 1e15 : 100meg} noisy=0
rdcsn sumn sumref {clk ? 1e15 : 100meg} noisy=0
rdcpp plp srcp {clk ? 1e15 : 100meg} noisy=0
rdcpn pln srcn {clk ? 1e15 : 100meg} noisy=0
bctl ctlref 0 v = v(vbn) + (v(voutp) + v(voutn)) / 2 - v(vcm)
rctl ctlref ctl {clk ? 1e15 : 10meg} noisy=0

* slow differential servo: holds the output difference at vdm (0 unless a bench sets it)
.param vdm = 0
bdm dm0 0 v = v(voutp) - v(voutn) - {vdm}
rdm dm0 dm1 1g noisy=0
cdm dm1 0 1
gdmp 0 sump dm1 0 {clk ? 0 : 1u}
gdmn sumn 0 dm1 0 {clk ? 0 : 1u}
