* wattsense boost window: differential loop and both boosters' differential loops in the amplify phase

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

.control
source benches/reference.ngs
op
source benches/op_check.ngs
if $op_ok
  set differential = 1
  set vprobe_p = vpop
  set vprobe_n = vpon
  set iprobe_p = ipop
  set iprobe_n = ipon
  set drv_p = oap
  set drv_n = oan
  set ld_p = voutp
  set ld_n = voutn
  source benches/loop_probe.ngs
  shell mv loop.txt loop_diff.txt
  reset

  set vprobe_p = vpnp
  set vprobe_n = vpnn
  set iprobe_p = ipnp
  set iprobe_n = ipnn
  set drv_p = gnp
  set drv_n = gnn
  set ld_p = gnpa
  set ld_n = gnna
  source benches/loop_probe.ngs
  shell mv loop.txt loop_boost_n.txt
  reset

  set vprobe_p = vppp
  set vprobe_n = vppn
  set iprobe_p = ippp
  set iprobe_n = ippn
  set drv_p = gpp
  set drv_n = gpn
  set ld_p = gppa
  set ld_n = gpna
  source benches/loop_probe.ngs
  shell mv loop.txt loop_boost_p.txt
end
.endc
.end
