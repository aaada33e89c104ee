* clocked reference for the amplify-phase benches: the whole circuit, zero input, three cycles
.subckt reference
.include benches/frontend.inc
vrail srcp 0 {vcore}
vdrop srcp srcn 0
vphi1 phi1s 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vpd pds 0 0
vpre pres 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
.ends reference
xref reference
