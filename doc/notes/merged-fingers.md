# Extracted core: every finger a device

## Failure

The clean-clone CI run of 2026-12-25 (commit 199a9ba) took 5234 s against the 30 minute aim, of
which the rows of `signoff/wattsense.toml` took 4527 s. Magic writes each finger of a transistor
as a device of its own: the extracted ota holds 344 transistors, boost_n 45 and boost_p 33,
where the schematics hold 19, 18 and 18. With PSP each device is a model evaluation at every
time step, so a bench on the extracted core ran two to three times as long as on the schematic.

## Fix

`layout/merge_fingers.py` (run by `make extracted`) writes the netlist that the benches simulate
from the one that `signoff extract` writes: fingers of one model, finger width and length, gate,
bulk and diffusion pair become one finger with m, the finger count, and the mean of their
diffusion areas and perimeters. Devices whose four terminals are one net are left out. Every
wire capacitance is kept. `signoff/wattsense.toml` names these files as each drawn cell's
`extracted` netlist, which signoff matches against the schematic (LVS) and whose capacitance it
holds against Magic's; `signoff/core.toml` still simulates Magic's netlist finger by finger.

## A first cut that was wrong

The first cut wrote each group as one device of ng fingers and the summed width. It ran 3.2
times faster and kept the OTA's DC gain (94.0902 against 94.0905 dB at tt, ota_ac), but in the
planted booster fault (boost_n without its loads) the boost loop crossed unity at 319 MHz with
55.6 degrees instead of 256 MHz with 59.3. Merging only the ota's fingers moved it to 306 MHz,
so the load on the booster's outputs, the gates of the ota's NMOS cascodes, had shrunk. A
single-device check at tt (28 fingers of 4 by 0.26 um, gate at 0.75 V, drain 0.6 V, source
0.2 V, AC at 10 MHz) read 249.5 fF for the fingers apart and 206.4 fF for one device of
ng = 28, with the same 2.358 mA: with ng, PSP shares the fingers' edges. With m = 28 it read
249.5 fF and 2.358 mA, the fingers apart to the last digit, because the kit passes m to PSP as
its multiplier.

## Check

Runs of the same deck with Magic's netlist and with the merged one (m), this machine:

| Run | Magic's netlist | merged (m) |
|---|---|---|
| faulted boost_n loop at ff_cold (pm_boost_n deck of the CI fault run) | 256.05 MHz, 59.32 deg | 256.06 MHz, 59.32 deg |
| gain deck at ss_hot, seed 1, run time | 31.4 s | 9.9 s |
| core.toml gain rows, all three cells at three corners (`signoff run` on a copy naming the merged netlists; first cut, ng) | 46.8743, 45.5808, 43.6707 dB worst | 46.8743, 45.5809, 43.6707 dB worst |

Under mismatch the draws differ, since a seed draws once for each device and there are fewer
devices; each merged device draws from the spread of its whole area, as its fingers' mean does.

The clean-clone CI run on commit 3a77a85, the first with the merged netlists, took 1918 s in all
and 1350 s for the rows of `signoff/wattsense.toml` (4527 s before). Against the run on 199a9ba
no row without mismatch moved by more than 0.4 % of its figure (main_corners 0.1562 against
0.1556 % FS, pm_boost_n 72.777 against 72.777 deg, noise 156.996 against 157.004 uV), and the
planted booster fault read 59.32 to 63.49 deg in both.
