* wattsense ota open-loop dc gain with its amplify-phase load, at the balanced point and both swing ends

.include benches/ota_ac.inc
.end
