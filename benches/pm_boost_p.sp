* wattsense pmos-cascode boost loops, broken at the boost_p outputs, differential and common mode; the row takes the worse

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

.control
source benches/reference.ngs
op
source benches/op_check.ngs
if $op_ok
  set vprobe_p = vppp
  set vprobe_n = vppn
  set iprobe_p = ippp
  set iprobe_n = ippn
  set drv_p = gpp
  set drv_n = gpn
  set ld_p = gppa
  set ld_n = gpna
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
