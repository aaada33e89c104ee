* wattsense saturation margin of every output-branch and booster device, at the balanced point and both swing ends

.control
set headroom
.endc

.include benches/ota_ac.inc
.end
