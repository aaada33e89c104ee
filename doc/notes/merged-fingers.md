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

## Length draws of the input pair

The kit draws a device's threshold shift from the spread of m times the finger's area, but its
length and width shifts (dl 2 nm, dw 4 nm) once per instance, whatever m is. A merged device
therefore carries one length draw where the drawing has one for each finger. On the input pair
(16 fingers of 7.25 by 0.18 um a side) a 2 nm length shift moves a finger's current by about
1.1 %, which is 0.76 mV at the gate at gm/ID 14.7. Merged into one device a side, the pair's
length spread alone gives 1.07 mV of offset sigma, against 0.27 mV for 16 fingers apart and
0.53 mV for the four instances a side of the schematic. The CI run on dc02266 read -4.95 to
+5.65 mV (mean -/+ 3 sigma of 30 seeds at tt) on the merged core, where a run on Magic's
netlist, every finger its own device, read -3.88 to +4.14 mV.

`merge_fingers.py --apart inp,inn` keeps every finger whose gate is on the ota's inputs as a
device of its own, and `make extracted` merges the ota that way. The folding sinks (l 1.5 um),
the PMOS sources (l 0.5 um) and the cascodes stay merged. By the same estimate their length
draws add 0.26 mV of offset sigma when merged, about 2 % of the 1.3 mV total in power, and the
cascodes' share is divided by their own gain. Offset at tt, 30 seeds, on copies of the
configuration that name each merged ota (`signoff sim CONFIG offset --corner tt --samples 30`):

| ota netlist | Transistors | Offset, mean -/+ 3 sigma | Run time, 2 seeds |
|---|---|---|---|
| every group merged (as in CI before) | 13 | -4.95 to +5.65 mV (CI run on dc02266) | 29.5 s |
| input pair apart | 43 | -4.11 to +4.41 mV | 32.9 s |
| pair, sinks, ctl part and sources apart | 190 | -4.02 to +3.68 mV | 54.5 s |

Each netlist draws every later device differently, so the two lower rows differ by the draw as
much as by the sinks, and 30 seeds of one circuit have been seen to differ by 40 % in sigma
between draws. Both agree with Magic's netlist within that spread, while the fully merged pair
lies outside it. Keeping every matched device apart would cost 85 % more run time for about 2 %
of sigma, so only the pair is kept apart.
