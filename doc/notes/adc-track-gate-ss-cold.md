# ADC track gates at ss_cold

## Failure

The settling bench at ss_cold (`signoff sim signoff/wattsense.toml settling --corner ss_cold`,
schematic) read 43.4 ns against the specification's 40 ns, while the differential loop of the
pm_diff bench at the same corner crossed unity at 68 MHz. The tail of the step decayed with a
5.6 ns time constant, against 3.7 ns at tt.

## Cause

The settling figure is read on the ADC capacitors, behind the track gates and the bottom-plate
switches. At 1.08 V the outputs sit near 0.54 V, and with the slow corner's thresholds and body
effect both halves of a 16 um transmission gate are close to threshold there. The gate and the
8 um bottom-plate switch then added a pole of a few nanoseconds that the loop-gain bench, which
breaks the loop at the OTA outputs, does not see.

## Fix

The track gates were widened to 48 um a half and the bottom-plate switches to 24 um. Because the
track gates now open in rst, after the sample is held, their larger channel charge lands in the
reset phase and does not reach the sample. The same run then read 32.4 ns.
