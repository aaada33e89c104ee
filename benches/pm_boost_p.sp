* wattsense pmos-cascode boost loops, broken at the boost_p outputs, differential and common mode; the row takes the worse

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

.control
op
echo "op: vocm $&v(voutp) $&v(voutn), sum $&v(sump) $&v(sumn), ctl $&v(ctl), vbn $&v(vbn), vcm $&v(vcm), x $&v(xp), y $&v(yp)"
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
.endc
.end
