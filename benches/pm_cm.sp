* wattsense common-mode loop in the amplify phase, broken at the ota outputs

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

.control
source benches/reference.ngs
op
source benches/op_check.ngs
if $op_ok
  set vprobe_p = vpop
  set vprobe_n = vpon
  set iprobe_p = ipop
  set iprobe_n = ipon
  set drv_p = oap
  set drv_n = oan
  set ld_p = voutp
  set ld_n = voutn
  set differential = 0
  source benches/loop_probe.ngs
end
.endc
.end
