# Lean ADC load

## Design

adc_load holds 22 transistors: the 10 switches, the ck buffer and an rst path of four
inverters. The switches, their sizes, the capacitors and the wire estimates are as before.

The ck buffer is the one it was (kb, then ke), so the bottom plates open on the fall of ck with
the same delay and edge. On the rst side, rb drives tgb, and tg is taken from tgb. The PMOS halves
of the track gates therefore open one stage before the NMOS halves at the start of rst. The
reset driver has its pull-down on rb and its pull-up fed from tgb through a PMOS whose gate is
tg, so rd can rise only after tg has fallen and never above tgb. The reset closes after both
halves of the track gates are off by construction, not by a delay chain, and it opens at the end
of rst together with the PMOS halves.

Delays are from the 50 % crossing of the pin (after its 50 ohm) to the 50 % crossing of the net,
followed by the 10 to 90 % edge, both in ps:

| Net | Gates driven | Event | Before, tt | After, tt | Before, ss_hot | After, ss_hot |
|---|---|---|---|---|---|---|
| ke | bottom-plate switches, 2 x 24 um NMOS | rise on ck rise | 139 / 72 | 139 / 74 | 193 / 107 | 193 / 108 |
| ke | | fall on ck fall (sample) | 142 / 60 | 142 / 60 | 194 / 91 | 194 / 91 |
| tg | track gate NMOS halves, 2 x 48 um | fall on rst rise | 280 / 79 | 201 / 60 | 406 / 120 | 286 / 90 |
| tg | | rise on rst fall | 297 / 104 | 194 / 72 | 436 / 152 | 279 / 104 |
| tgb | track gate PMOS halves, 2 x 48 um, and the reset pull-up | rise on rst rise | 278 / 113 | 140 / 91 | 410 / 168 | 192 / 131 |
| tgb | | fall on rst fall | 291 / 113 | 136 / 76 | 420 / 168 | 187 / 109 |
| rd | reset switches, 4 x 4 um NMOS | rise on rst rise | 578 / 87 | 273 / 103 | 878 / 128 | 398 / 149 |
| rd | | fall on rst fall | 608 / 78 | 142 / 93 | 908 / 122 | 198 / 142 |

At the start of rst, rd reaches 70 % of the supply this long after tg has fallen to 10 % and tgb
has risen to 90 %, whichever is later:

| Corner | Before | After |
|---|---|---|
| tt | 266 ps | 64 ps |
| ss_hot | 416 ps | 99 ps |
| ff_cold | 191 ps | 42 ps |
| ss_cold | 372 ps | 100 ps |

The shorter gap is safe because of the interlock. The reset switches conduct only once rd is a
threshold above vcm, and since rd cannot exceed tgb, the PMOS halves are then cut off by more
than a threshold.

The figures come from a probe deck of adc_load alone at each corner (ideal inputs at vcm
+/- 150 mV, rst and ck as the benches drive them through 50 ohm, kit models at the corner's
supply and temperature). The deck is not committed.

## Device count

| Part | Before | After |
|---|---|---|
| ck buffer | 4 | 4 |
| rst path (buffer, split with keepers, drivers, delay chain) | 22 | 8 |
| switches | 10 | 10 |
| adc_load | 36 | 22 |
| transistors of the gain bench | 239 | 225 |

## Runs

Every run is `signoff sim signoff/wattsense.toml BENCH --corner CORNER -j 1` with the extracted
OTA core, `--samples N` where given, and an `--out` folder of its own. The before runs were made
on the netlist as committed and the after runs on the new one.

| Row | Bench, corner | Before | After |
|---|---|---|---|
| vcm_kick | vcm, tt | 13.377 mV | 12.963 mV |
| vcm_kick | vcm, ss_hot | 13.047 mV | 12.577 mV |
| vcm_kick | vcm, ff_cold | 14.800 mV | 14.787 mV |
| vcm_kick | vcm, ss_cold | 12.717 mV | 12.453 mV |
| gain_error | gain, tt, nominal | -0.0666 % | -0.0636 % |
| gain_error | gain, ff_cold, nominal | -0.1164 % | -0.1153 % |
| gain_error | gain, tt, 2 samples | -0.0402, -0.0272 % | -0.0435, -0.0227 % |
| gain_error | gain, ff_cold, 2 samples | -0.0825, -0.0750 % | -0.0874, -0.0732 % |
| gain_error | gain, ff_cold, 30 samples, mean -/+ 3 sigma | -0.2830 to +0.0790 % | -0.2831 to +0.0821 % |
| offset | offset, tt, 2 samples (vos_mv) | 0.564, 1.747 mV | 0.571, 1.686 mV |
| offset | offset, tt, 2 samples, mean -/+ 3 sigma | -1.354 to +3.664 mV | -1.236 to +3.493 mV |
| settling | settling, ss_hot | 38.132 ns | 38.127 ns |
| main_tt | staircase, tt (worst_error_pct) | 0.115 % FS (CI run on e617e21, not rerun) | 0.113 % FS |

adc_slope_diff_pct of the nominal gain run at tt read -0.0311 % before and -0.0312 % after.

The per-sample figures under mismatch change more than the nominal ones, because the kit draws
mismatch in netlist order. adc_load is instantiated after the front end, so every other block
keeps its draws, but the switches of adc_load now follow 12 logic devices instead of 26 and take
other draws. Copies of the four sample decks of the gain runs at 2 samples, with the 20 switches,
capacitors and wire estimates listed first in adc_load so that they draw alike in both netlists,
read:

| Sample | Before | After |
|---|---|---|
| tt, seed 1 | -0.0413 % | -0.0387 % |
| tt, seed 2 | -0.0260 % | -0.0224 % |
| ff_cold, seed 1 | -0.0822 % | -0.0814 % |
| ff_cold, seed 2 | -0.0733 % | -0.0714 % |

With the same draws, the new netlist moves each sample by 0.001 to 0.004 % toward zero. The
copies were run with ngspice on the decks of the signoff runs and are not committed.

## Run time

The gain deck at tt (nominal) was timed three ways:

| Run | Before | After |
|---|---|---|
| signoff command, wall, one other run of the project beside it | 30.0 and 31.9 s | 32.3 and 22.4 s |
| ngspice alone on the run folder's deck, one after the other | 23.3, 24.2, 28.1 and 25.2 s | 20.1, 20.3, 20.3 and 22.2 s |
| ngspice total analysis time (rusage), the two decks side by side | 20.3 and 20.3 s | 19.0 and 18.6 s |
| transient time points | 3377 | 3472 |
| Newton iterations | 11626 | 11880 |

The signoff command spends about 4 to 5 s on its netlist checks and the post script. Its wall
time follows the load that other runs put on the machine, so the paired rusage runs are the
comparison. A first pair of rusage runs, one after the other, read 20.0 and 19.7 s. Matrix load
time per iteration fell by 9 %, a little more than the 6 % of the transistors, and the deck took
2.8 % more time points, so the analysis time fell by 7 %. The extra
points lie in the first 0.4 ns after the phi1 rise, where the track gates and the reset now
switch ahead of the p1d edge rather than with it. A longer rb (0.6 um) moved those edges later by
up to 70 ps and left 3481 time points, so it was not kept.

## Attempts

| Attempt | Circuit | vcm_kick_mv at tt, ss_hot, ff_cold, ss_cold |
|---|---|---|
| 0 | as it was, 36 transistors | 13.377, 13.047, 14.800, 12.717 |
| 1 | 20 transistors, tg from rst, tgb from tg, rd from tg with its pull-up on tgb | 13.783, 13.199, 14.742, 12.832 |
| 2 | 22 transistors, rb, tgb from rb, tg from tgb, rd an inverter of tg | 12.891, 12.516, 14.847, 12.389 |
| 3 | attempt 2 with the reset pull-down on rb and the pull-up on tgb, rb and the tgb driver enlarged | 12.963, 12.577, 14.787, 12.453 |

Attempt 1 ran through signoff (`signoff sim signoff/wattsense.toml vcm --corner
tt,ss_hot,ff_cold,ss_cold -j 1`), as did attempt 3. Attempt 2 and the charge figures below come
from copies of the vcm bench's decks with the candidate adc_load in place and a 0 V source in
series with its vcm pin. The copy of the unchanged circuit read the bench's 13.377 mV at tt.

### Attempt 1: kick at tt

With 20 transistors the rst path holds three inverters, and the only one that can take rst
directly gives tg, so the NMOS halves open about 60 ps before the PMOS halves. While the PMOS
halves still conduct, the NMOS charge leaves through them to the OTA output, and the PMOS charge
that follows is split between the output and the plates. The plates were left with a surplus that
the reset returned to vcm, 23 fC at tt against 4 fC in the circuit as it was, 0.3 ns before the
p1d edge. The pin was then 2 mV higher when the p1d kick arrived, and the tt figure rose by 0.4 mV.
Slower or skewed drivers changed that skew by less than 15 ps. No 20-transistor order of the
three inverters avoids this, so the rst path got a fourth.

### Attempt 2: kick at ff_cold

With the PMOS halves first the plates were left short instead (15 fC drawn at tt), which lowered
the p1d peak and the tt figure. At ff_cold the figure is the dip at the fall of ck against the
cycle's mean, and the mean rose by 0.05 mV. The reset still opened a stage after the NMOS halves
closed at the end of rst, so the channel charge of the closing track gates came from vcm, 30 fC
at ff_cold against 14 fC before.

### Attempt 3

The reset pull-down on rb opens the reset at the end of rst with the PMOS halves, and the charge
drawn from vcm there fell to 15 fC at ff_cold. Every corner then read at or below the circuit as
it was. Because tgb also carries the reset pull-up, its rising edge had grown to 154 ps at tt
against 113 ps before, so rb (2 and 4 um) and the tgb driver (6 and 12 um) were enlarged. The
edge is now 91 ps.

## Status

adc_load holds 22 transistors, against an aim of 20 or fewer. vcm_kick, settling, offset and
main_tt hold or improve at the corners run. The nominal gain at tt and ff_cold moves by 0.001
to 0.003 % toward zero. The 30-sample gain at ff_cold reads -0.2831 % against -0.2830 % at its low
end, because the switches of adc_load take other mismatch draws. The 20-transistor circuit of
attempt 1 raised vcm_kick at tt by 0.4 mV, and no order of its three rst inverters avoids that.

The clean-clone CI run on commit b5c5115, with this adc_load and the clkgen of
doc/notes/lean-clkgen.md, met every row of the two configurations except startup_mismatch at
ss_hot on seed 1 (doc/notes/output-cm-under-mismatch.md) and the open headroom row. The plan's
block description gives adc_load a local delay chain for the reset. The interlock above takes its
place, with the same order of the gates.
