* wattsense nmos-cascode boost loops, broken at the boost_n outputs, differential and common mode; the row takes the worse

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

.control
source benches/reference.ngs
op
source benches/op_check.ngs
if $op_ok
  set vprobe_p = vpnp
  set vprobe_n = vpnn
  set iprobe_p = ipnp
  set iprobe_n = ipnn
  set drv_p = gnp
  set drv_n = gnn
  set ld_p = gnpa
  set ld_n = gnna
  set differential = 1
  source benches/loop_probe.ngs
  shell mv loop.txt loop_dm.txt
  reset
  set differential = 0
  source benches/loop_probe.ngs
  shell mv loop.txt loop_cm.txt
end
.endc
.end
