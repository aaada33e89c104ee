# Booster common-mode loop phase margin

## Failure

The first pm_boost_n and pm_boost_p runs at tt gave 31.2 and 33.2 degrees, both set by the
booster common-mode loops (unity gain at 130 and 70 MHz). The boost_n differential loop crossed
at 396 MHz with 52.7 degrees, above its 100 to 200 MHz target.

## Cause

The common-mode error current returns through a diode and 2.5x mirror whose long-channel load
gates put the mirror node pole near 100 MHz, inside the loop bandwidth. The boost_n outputs carried
only the cascode gates, so both of its loops were fast.

## Fix

The mirrors were shortened at the same W/L (boost_n loads 5.2/0.26 um, boost_p 1.75/0.5 um),
which moves the mirror pole up by about 3.5 times, and each boost_n output gained an 80 fF
cap_cmim to ground. The pm benches at tt then gave 68.9 degrees (boost_n, common mode at 86 MHz,
differential 75.2 degrees at 169 MHz) and 64.2 degrees (boost_p, common mode at 106 MHz,
differential 73.8 degrees at 180 MHz).
