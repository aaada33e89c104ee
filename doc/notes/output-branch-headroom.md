# Saturation margin of the output branches

## Failure

ota_ac prints `headroom_mv`, the least Vds - Vdsat (PSP vdss) over the output-branch and
booster devices listed in benches/make_headroom.py, at the balanced point and at a differential
output of +/-0.3 V. The specification's review asks for 30 mV at every corner and at the
fast-hot crossing (`ff_hot`: ff, 1.08 V, 105 C, bcs passives). The first whole circuit read
-2.8 mV at ss_hot, 25.0 at tt, 25.3 at ff_cold and -22.0 at ff_hot (schematic).

## Cause

At 1.08 V the output common mode sits at 0.54 V, so at the swing ends each two-device stack
has about 0.39 V. At 105 C the PSP vdss of a device does not fall below about 0.135 V however
weak its inversion, and the folding sinks and PMOS sources, held near gm/ID 13 for their noise,
need about 0.2 V. Two devices with 30 mV each then need more than the stack has at ss_hot.

The folding node x and the PMOS source node y are set by IR drops across rppd in the bias
(xrn and xrp). From wcs to bcs these move by about 20 mV, so ss_hot puts x high, which starves
the NMOS cascode at the low output, and ff_hot puts x low, which starves the sinks. The same
holds for y, the sources and the PMOS cascodes.

## Attempts

Figures are `headroom_mv` from ota_ac, with the limiting device, schematic. Attempts 1 and 2
were run at ss_hot and ff_hot with the deck given to ngspice directly under the same corner
settings. Attempt 3 is `signoff sim signoff/wattsense.toml ota_ac --corner CORNER`, and ff_hot
the same run on the copy of the configuration that holds that corner.

| Attempt | Change | ss_hot | ff_hot | tt | ff_cold | ss_cold |
|---|---|---|---|---|---|---|
| 1 | main cascodes at half the replica density (NMOS 112 um, PMOS 258 um at 140 uA), which lifts x by about 30 mV and lowers y by about 20 mV, with the tail and pair of noise attempt 2 | -0.7 (tail xmt) | -22.3 (tail xmt) | not run | not run | not run |
| 2 | vcmi replica at the new pair length and density, booster cascodes at a third or half of the replica density so that the booster folding nodes move the same way, xrc 40 um (ss_hot run) or 44 um (ff_hot run) | 8.9 (xm5n) | 9.8 (xm7) | not run | not run | not run |
| 3 | the noise changes of attempt 4 in doc/notes/noise-row.md, xrc 40 um | 2.5 (xm5n) | 9.9 (xm7) | 51.3 | 45.8 | 22.9 (boost_p xm5a) |
| 4 | xrn 36 um and xrp 34.5 um, which lower x by about 10 mV and y by about 3 mV | 12.2 (xm5n) | 12.8 (xm7) | 53.9 | 48.2 | 30.3 |

The DC gain read 81.2 dB at ff_hot in attempt 1 and 85.5 dB or more in every later run. Attempt
4 reads 87.3 dB at ss_hot and 85.5 dB at ff_hot.

## Fix

The cascodes run at half the bias replica's density, and the booster cascodes at a third of it,
so that x and the booster folding nodes sit higher and y lower than the replica sets. The vcmi
replica matches the pair's length and density, which gives the tail its margin back. xrn and xrp
balance the worst NMOS and PMOS margins between ss_hot and ff_hot.

## Status

Open at 12.2 mV (ss_hot, NMOS cascode xm5n at the low output) and 12.8 mV (ff_hot, PMOS
sources). A 30 mV margin at both hot corners with the same x and y needs either bias levels that
track vdss rather than an IR drop, or sinks and sources at a higher gm/ID, which costs the noise
row its margin at ff_hot.
