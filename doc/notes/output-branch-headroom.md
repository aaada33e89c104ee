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

Up to attempt 4 the folding node x and the PMOS source node y were set by IR drops across
rppd in the bias (xrn and xrp). From wcs to bcs these move by about 20 mV, so ss_hot puts x
high, which starves the NMOS cascode at the low output, and ff_hot puts x low, which starves
the sinks. The same holds for y, the sources and the PMOS cascodes.

The drawn core bounds what any bias can give. At 1.08 V the low swing end puts the output at
0.390 V, and the folding sink and NMOS cascode under it read a vdss of 0.202 and 0.148 V at
ss_hot (0.201 and 0.152 V at ff_hot). That leaves 39 mV for the two devices together, so no
placement of x gives both more than about 19.5 mV at either hot corner. The PMOS source and
cascode at the high end leave 61 mV at ss_hot and 54 mV at ff_hot. These figures are from the
operating points of attempt 4.

Over temperature the best x hardly moves, because it is the mean of the two stack limits. From
ss_hot to ss_cold the sinks' vdss falls by about 50 mV and the cascode's by about 37 mV. A bias
that lowers x with the sinks' vdss alone therefore hands the cold corners the hot margin. The
best x is about 0.221 V at both hot corners, and a level that is flat in process at 105 C
matters more than one that follows the sinks over temperature.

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

Attempts 5 and 6 rebuild the three resistor branches of the bias as described under Fix.
Their figures are `headroom_mv` of `signoff sim signoff/operating.toml headroom --corner CORNER`,
schematic, with the limiting device. The widths came from operating-point sweeps of a
parametric copy of the bias, run through signoff with a deck that prints the bias nodes and
every margin. Those sweeps showed two traps. A triode device alone in a branch follows the
sinks' vdss so closely that ss_cold fell to about 25 mV. A triode device whose gate sits on vbn
or vbp loses its current when a resistor is placed in its source, and the branch then
collapses, so each resistor is placed on the drain side of such a device or under a
self-biased one.

| Attempt | Change | ss_hot | ff_hot | tt | ff_cold | ss_cold | sf |
|---|---|---|---|---|---|---|---|
| 5 | xmn3 (triode, gate on vbnc) and a 22 um xrn under xmn4 for vbnc. xmp3 (triode, gate on vbp), a 10 um xrp and a 4 um xmp4 for vbpc. xmp10 (triode, gate on vbp), a 17 um xrc and xmp9 at twice the pair density for vcmi | 19.9 (xm3) | 17.4 (xm7) | 36.1 (xm7) | not run | 33.6 (boost_p xm6a) | not run |
| 6 | xrp 11 um, which lowers y by about 5 mV | 19.3 (xm3) | 19.2 (xm3) | 37.4 (xm3) | 41.5 (xm7) | 33.2 (boost_p xm6a) | 35.5 (xm3) |

In attempt 6 the NMOS cascode at the low end reads 20.4 mV at ss_hot and 20.6 mV at ff_hot, and
the PMOS sources 35.0 and 22.6 mV. The tail xmt keeps 36.3 mV at ff_hot and 51.5 mV or more
elsewhere.

## Fix

The cascodes run at half the bias replica's density, and the booster cascodes at a third of it,
so that x and the booster folding nodes sit higher and y lower than the replica sets. Each bias
level is now set by a device of the kind that it protects, with a short resistor in series.

| Level | Branch | Role of each part |
|---|---|---|
| vbnc | xmn4 over xmn3 over xrn (rppd, 22 um) | xmn4 is the cascode replica. xmn3 has the sinks' length, sits in triode with its gate on vbnc, and its drop rises with temperature like the sinks' vdss. The resistor spreads from wcs to bcs and lifts x at ss against the replica's Vgs and the boost_n common-mode offset, which both lift x at ff. |
| vbpc | xmp3, xrp (rppd, 11 um), then xmp4 | xmp3 has the sources' length at 1.6 times the replica width, with its gate on vbp, and sits in triode. xrp lets it sit deep in triode, where a 1 % width change moves y by under 1 mV (5 mV with the triode device alone at the same level). xmp4 runs at 4.6 times the main cascode density. |
| vcmi | xmp10, xrc (rppd, 17 um), then xmp9 | xmp10 is the same triode source at 1.3 times the width. xmp9 has the pair's length at twice its density, which puts the tail about 60 mV below sr. |

In the operating point of attempt 4 the boost_n common-mode loop held the NMOS cascode gates
5.6 mV below vbnc at ss_hot and 5.4 mV above it at ff_hot, which is why the vbnc branch keeps a
resistor share. Note that pb3 now sits about 90 mV above y, so it no longer replicates the PMOS
source nodes, while nb2 still sits 25 to 40 mV below x, as before.

## Operating levels

Levels at the balanced point of the amplify-phase circuit of benches/ota_ac.inc (a plain
operating point at vdm 0, schematic), in volts. The earlier bias is that of attempt 4.

| Corner | x | y | vcmi | vbnc | vbpc | x, earlier bias | y, earlier bias | vcmi, earlier bias |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.224 | 0.866 | 0.371 | 0.585 | 0.436 | 0.233 | 0.856 | 0.372 |
| ff_hot | 0.222 | 0.879 | 0.500 | 0.467 | 0.549 | 0.218 | 0.889 | 0.518 |
| ss_cold | 0.187 | 0.893 | 0.333 | 0.617 | 0.399 | 0.217 | 0.867 | 0.317 |
| tt | 0.202 | 1.008 | 0.522 | 0.549 | 0.579 | 0.220 | 0.996 | 0.520 |
| ff_cold | 0.196 | 1.138 | 0.694 | 0.499 | 0.746 | 0.212 | 1.131 | 0.697 |
| sf | 0.200 | 1.007 | 0.549 | 0.573 | 0.604 | 0.219 | 0.995 | 0.546 |

## Other rows

Each row below was run with the bias of attempt 6 and, as its reference, with the bias of
attempt 4 in an otherwise identical copy of the configuration, both schematic
(`signoff sim signoff/wattsense.toml BENCH --corner CORNER --schematic`, and
`signoff/operating.toml` for cascode). The wake-up rows ran with the kit's first three mismatch
seeds (`--samples 3`), or the first two where marked.

| Row, corner | Limit | Bias of attempt 4 | Bias of attempt 6 |
|---|---|---|---|
| dc_gain, ss_hot | at least 75 dB | 86.94 dB | 86.61 dB |
| dc_gain, ff_cold | at least 75 dB | 95.92 dB | 95.71 dB |
| noise, tt | at most 170 uV | 138.96 uV | 139.08 uV |
| noise_fast_hot case of the tt run (105 C, 1.08 V) | at most 170 uV | 157.58 uV | 157.50 uV |
| noise, ss_hot | at most 170 uV | 154.70 uV | 154.87 uV |
| power, tt | at most 1.5 mW | 1.2037 mW | 1.2127 mW |
| pm_boost_n, tt | at least 55 deg | 75.59 deg | 75.34 deg |
| pm_boost_p, tt | at least 55 deg | 71.92 deg | 71.78 deg |
| settling, ss_hot | at most 40 ns | 37.59 ns | 37.42 ns |
| cascode_current, ff_cold | at least 30 uA | 45.16 uA | 44.86 uA |
| startup_mismatch, tt | at most 20 cycles | 7 and 7 (seeds 1 and 2) | 12, 8 and 12 |
| startup_mismatch, ss_hot | at most 20 cycles | 7, 7 and 7 | 10, 7 and 12 |
| startup_mismatch, ff_cold | at most 20 cycles | 5, 5 and 5 | 11, 6 and 11 |
| startup_mismatch, ss_cold | at most 20 cycles | 9 and 9 (seeds 1 and 2) | 13, 10 and 13 |
| boost_p_gain (signoff/core.toml), tt | at least 40 dB | 49.87 dB | 49.83 dB |
| boost_p_gain (signoff/core.toml), ss_hot | at least 40 dB | 45.58 dB | 45.65 dB |

Every row holds, but the wake-up under mismatch is slower, by up to 6 cycles. With the first
seed at tt the output common mode settles 11.1 mV above vcm instead of 7.4 mV below it, and the
wake-up count waits for it to come within 20 mV of vcm. The seeds that wake latest settle 10 to
17 mV above vcm at every corner run. The vbnc branch alone moved the first seed at tt to 10
cycles, and the vbpc and vcmi branches alone moved it to 8 (two seeds each). The amplify-phase
noise at ss_hot rose by 0.27 uV while the phi1 term held, with x 10 mV lower there. In the
boost_p_gain bench the input level, taken from pb3, rose from 0.882 to 0.961 V at ss_hot.

## Status

Open at 19.2 mV (ff_hot) and 19.3 mV (ss_hot), both the folding sinks at a swing end, with the
NMOS cascode within 1.5 mV of them. This is within 0.3 mV of the bound that the drawn core sets
for any bias at these currents, and every other corner keeps 33 mV or more. A 30 mV margin at
1.08 V and 105 C needs a change to the drawn core, either sinks and sources at a higher gm/ID,
which costs the noise row its margin at ff_hot, or less current in the output branches.

The vbp replica branch was later widened to 40 uA at the same densities (the note on the output
common mode under mismatch). With it, `signoff sim signoff/operating.toml headroom --corner
ss_hot,ff_hot` read 19.3 mV at ss_hot and 19.1 mV at ff_hot, with dc_gain 86.6 and 85.3 dB. The
branch was taken back to 10 uA, because the whole circuit's operating point then failed in
several runs. The clean-clone CI run on commit e617e21, with the bias of attempt 6, read 37.4 mV
at tt, 19.3 at ss_hot, 41.5 at ff_cold, 33.2 at ss_cold, 19.2 at ff_hot and 35.5 at sf.
