* wattsense differential loop in the amplify phase, broken at the ota outputs

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

.control
op
echo "op: vocm $&v(voutp) $&v(voutn), sum $&v(sump) $&v(sumn), ctl $&v(ctl), vbn $&v(vbn), vcm $&v(vcm), x $&v(xp), y $&v(yp)"
set vprobe_p = vpop
set vprobe_n = vpon
set iprobe_p = ipop
set iprobe_n = ipon
set drv_p = oap
set drv_n = oan
set ld_p = voutp
set ld_n = voutn
set differential = 1
source benches/loop_probe.ngs
.endc
.end
