# ADC track gate charge in the held sample

## Failure

The first adc_load opened its track gates 0.5 ns after the bottom-plate switches, both on the
fall of ck. The gain bench (`signoff sim signoff/wattsense.toml gain --corner tt --samples 0`)
read a held sample 1.0 % above the output tracked 0.2 ns before phi2 fell
(adc_slope_diff_pct = 1.04). The tracked output itself was within 0.02 % of 4.

## Cause

The bottom-plate island is not free of capacitance. With its plate estimate, wiring and switch
junctions it holds about 27 fF against the 0.5 pF unit pair, so a step of the top plate moves the
voltage across the capacitors by 5 % of that step. The track gate channel charge grows with the
signal in both halves of a transmission gate, and on the low side the top plate fell 63 mV when the
gate opened, which left 3 mV across the capacitors at full scale. Narrower gates (40, 20, 10 and
5 um) only brought the error down to 0.35 %.

## Fix

The track gates now open at the start of rst, after the phi1 edge, and the reset switches close
about 0.5 ns later through a local delay chain. The sample is taken by the bottom-plate switches
on the fall of ck and read 1.5 ns later, while the top plates still follow the settled outputs.
The charge of the track gates then lands in the reset phase. The same gain bench reads
adc_slope_diff_pct = 0.010.
