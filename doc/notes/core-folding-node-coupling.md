# Folding-node coupling in the drawn OTA

## Failure

The first extraction of the drawn OTA (`signoff extract signoff/core.toml ota`) gave 48.2 fF
between the folding nodes xp and xn, and 121.9 fF of wiring in all on xn, against the 15 fF
estimate that the schematic carried for each folding node. A capacitance between the two sides
loads the differential signal twice over, so the folding pole would have moved well below the
schematic's.

## Cause

Each channel held its Metal4 tracks in name order at 0.6 um pitch, and the Metal5 trunks stood
in port order, so xp and xn ran side by side over the whole width of the core in every channel
and again on the trunks. The input pair row sat at the far end of the cell from the sinks, so
the folding nodes also spanned every row.

## Fix

The tracks are now 1.0 um apart and follow one half of the circuit, the quiet nets (supplies,
bias lines, ctl, tail) and then the other half, so the two sides of a signal never share an
edge. The trunks of each half stand on opposite sides of the cell, and the input pair row lies
next to the sinks. The same extraction of the final layout gives:

| Net | Wiring (fF) |
|---|---|
| xp | 60.6 |
| xn | 67.9 |
| xp to xn | 1.4 |
| outp | 27.5 |
| outn | 31.1 |

## Status

Fixed. A 7 fF difference between xp and xn remains because their neighbours in the sink
channels differ (vbn beside xp, vssa beside xn) and their trunks stand on opposite sides. With the core extracted, `signoff sim
signoff/wattsense.toml pm_diff --corner tt` gave 89.7 deg at 39.4 MHz, against 90.1 deg at
39.6 MHz on the schematic.
