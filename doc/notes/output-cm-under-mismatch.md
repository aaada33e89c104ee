# Output common mode under mismatch

## Failure

In the gain bench the output common mode of the first samples after a preset start sat far
from vcm and recovered slowly. `signoff sim signoff/wattsense.toml gain --corner ff_cold
--schematic --samples 12 -j 2` gave a first sample between -79.5 and +36.9 mV from vcm (sigma
33.5 mV, seed 11 the lowest), and at seed 11 the third sample still read -47.7 mV. Over the 30
seeds of the four corners the first sample spread from -79 to +71 mV. At 1.08 V this costs
output swing in the first cycles.

## How the cause was separated

The runs named below are zero-input decks of 10 cycles built from the gain bench's own run deck
and the schematic of every block. Each prints the output common mode at the end of every phi2
(96.9 ns into the cycle) and ctl against vbn. They were run as `PDK=ihp-sg13g2 ngspice -b` with
one thread and are not committed.

The kit draws each device's mismatch in netlist order, and the cmfb is instantiated before the
bias block. A cmfb with a different device count therefore gives the bias block, and so vbn,
another draw under the same seed. To compare cmfb variants on one draw, the decks marked
"reordered" instantiate the cmfb after the bias block. Their seed 11 is a different draw from
seed 11 of the gain bench, and per-seed figures of the gain bench before and after a change of
device count are not comparable either. Nominal runs (no mismatch) have no such effect.

A deck with charge-free switches in the cmfb (run r1_ideal) could not be used for the same
reason, since removing the transistors moved every later draw.

## Cause

Three effects add up. The figures below are from the runs in the tables.

1. **The gate charge of the ctl island.** ctl drives the gates of xm4p and xm4n in the ota,
   about 1.1 pF (from run r0_base, whose first sample of -68.7 mV came with ctl 10.3 mV below
   vbn), against 2 (Cc + Cr) = 0.2 pF of sense and refresh capacitors. The preset ties
   ctl to vbn, but under mismatch the loop needs ctl at vbn + d, where d is the mismatch of the
   sinks and sources against the bias replica, referred to ctl (-14.5 mV in run r0_base). The
   charge that moves the gates from vbn to vbn + d comes out of the sense capacitors, so the
   first sample lies near d (1 + Cg / Ct), about 6.5 d. Run b_tie moved only the preset tie
   level from vbn to vbn + 3.78 mV, the settled ctl of run a_base on the same draw, and the
   first sample fell from +26.2 to +8.4 mV. Since the kit's mismatch sets d, this term cannot
   be removed in the cmfb alone.
2. **The refresh level of vcm.** In phi1 the output clamps return the ota's common-mode current
   to the vcm pin, whose source has 1 kohm in the testbenches. The refresh capacitors took vcm
   in that phase. In run d_c2p (the circuit of d_c2 with probes) vcm read 0.680 V in phi1 and 0.660 V at the end of phi2, and the
   loop settled 22 mV above vcm with ctl only 3.7 mV from vbn. At nominal ff_cold the old cmfb
   settled 15.6 mV high with ctl 0.7 mV from vbn (run c_nom).
3. **The slow recovery.** With Cr = Cc a wake-up error would halve each cycle, but the loop must
   also move the gate charge on ctl as the output common mode changes, so the error fell by
   about 0.7 a cycle (-68.7, -51.3, -36.4 mV in run r0_base).

Charge from the NMOS switches at rp and ctl is not a significant part. Runs j_c4 (xs2 and xs4
opened about 0.1 ns after the vcm-side switches) and k_c5 (all on the same phases) agree within
1.3 mV at every sample.

The clamps also kick vcm at each fall of p1d. In run r0c vcm dipped from 0.662 to 0.182 V at
348.2 ns and was back above 0.65 V 4 ns later. The refresh gate in the old cmfb saw part of this
dip, and the voltage on Cr moved from -0.341 to -0.348 V across the edge.

## Attempts

Output common mode from vcm in mV at the first, second, fifth and tenth sample, ff_cold:

| Run | Circuit | Draw | 1st | 2nd | 5th | 10th | ctl - vbn at the 10th (mV) |
|---|---|---|---|---|---|---|---|
| r0_base | cmfb as it was | seed 11 | -68.7 | -51.3 | -18.5 | -6.0 | -14.5 |
| c_nom | cmfb as it was | nominal | +3.4 | +7.8 | +13.5 | +15.6 | -0.7 |
| a_base | cmfb as it was | seed 11, reordered | +26.2 | +26.3 | +23.3 | +21.7 | +3.8 |
| b_tie | preset tie level vbn + 3.78 mV | seed 11, reordered | +8.4 | +13.4 | +19.5 | +21.8 | +3.3 |
| d_c2 | Cc 25 fF, Cr 75 fF, xs2 and xs4 on delayed phases, gated preset tie | seed 11, reordered | +13.6 | +15.2 | +21.2 | +22.1 | +3.7 |
| g_c3 | d_c2 with Cr refreshed from a vcm level held from phi2 | seed 11, reordered | -22.9 | -17.8 | -1.3 | +1.2 | +4.9 |
| j_c4 | g_c3 with the held level tied to vcm under preset | seed 11, reordered | +14.5 | +8.1 | +1.9 | +1.3 | +4.9 |
| k_c5 | j_c4 without the delayed phases | seed 11, reordered | +15.8 | +8.9 | +2.0 | +1.2 | +4.7 |
| n_c5nom_ff | k_c5 | nominal | -6.9 | -6.5 | -4.1 | -3.7 | +0.3 |
| o_c6nom_ff | k_c5 with the tie on the series pair gated by p1 | nominal | +0.4 | +0.4 | -3.0 | -3.6 | +0.8 |
| p_ratio | cmfb as it was with Cc 25 fF and Cr 75 fF | seed 11, reordered | +26.0 | +25.7 | +21.5 | +20.7 | +4.0 |

The same at ss_cold, nominal:

| Run | Circuit | 1st | 2nd | 5th | 10th | ctl - vbn at the 10th (mV) |
|---|---|---|---|---|---|---|
| e_c2nom_sscold | as d_c2 | +13.2 | +11.4 | +10.3 | +10.4 | +3.7 |
| h_c3nom_sscold | as g_c3 | -146.1 | -100.8 | -6.2 | +3.3 | +3.6 |
| i_c4nom_sscold | as j_c4 | +13.3 | +8.1 | +3.2 | +3.1 | +3.6 |
| l_c5nom_sscold | as k_c5 | +13.9 | +8.6 | +3.1 | +2.8 | +3.5 |

Run g_c3 shows that the held level must start at vcm, since it otherwise floats at power-up
and the first refresh uses whatever it holds. Between n_c5nom_ff and o_c6nom_ff only the preset
tie differs. A single switch on preset and p1 through a nand and an inverter left the first
sample at -6.9 mV, while the series pair with p1 at the vbn side gave +0.4 mV. These runs do
not separate the tie's later opening in the first from the charge that the preset switch
leaves on ctl when preset falls in phi2.

Earlier probes at seed 11, ff_cold, used the ota netlist with its former wire-load estimates
(15 fF on each folding node, 20 fF on each output). Variants b and e resize xm4 in the ota and
so draw the bias block differently.

| Run | Circuit | 1st | 2nd | 5th | 10th | ctl - vbn at the 10th (mV) |
|---|---|---|---|---|---|---|
| s11 | cmfb as it was | -68.7 | -51.3 | -18.4 | -6.0 | -14.5 |
| a | Cc = Cr = 100 fF | -51.8 | -41.0 | -19.2 | -10.4 | -14.0 |
| b | xm4 at l = 0.75 um, half the width | +35.3 | +35.7 | +34.4 | +33.8 | +9.5 |
| d | xs4p and xs4n at w = 0.15 um | -56.0 | -39.5 | -8.3 | +4.2 | -15.8 |
| e | b and d together | +48.8 | +48.1 | +44.4 | +42.7 | +7.8 |

At the tenth sample the output common mode of each lies 4 to 35 mV above ctl - vbn, an offset
that these runs do not split between cause 2 and switch charge. Larger capacitors load the
outputs, and the ota is outside the cmfb, so these were not taken further.

## Fix tried

The circuit of run o_c6nom_ff was taken through the signoff benches on the schematic:

- A 0.6 pF capacitor held vcm. It tracked the vcm pin through a transmission gate in phi2, when
  no clamp current flows, and the refresh capacitors took their vcm level from it in phi1. It
  was tied to vcm while preset and p1 were both high, so the first refresh used vcm directly.
- Cc was 25 fF and Cr 75 fF, so each output still saw 100 fF in phi2.
- The preset tie stayed on its series pair, and a half-size dummy on ctl turned on as it opened.

| Run | Figure | Before | Tried |
|---|---|---|---|
| `signoff sim signoff/wattsense.toml gain --corner ff_cold --schematic --samples 12` | first sample from vcm | -79.5 to +36.9 mV, sigma 33.5 | -71.3 to +36.0 mV, sigma 28.8 |
| same | third sample from vcm | -47.7 to +29.5 mV | -40.1 to +9.1 mV |
| same | fifth sample from vcm (the second at 75 mV) | -27.0 to +27.2 mV | -27.0 to +0.4 mV |
| same | gain_error, 3 sigma | -0.277 % | -0.224 % |
| `... gain --corner ss_cold --schematic --samples 12` | first sample from vcm | -59.9 to +64.5 mV, sigma 34.9 | -51.4 to +61.7 mV, sigma 30.3 |
| same | third sample from vcm | -40.9 to +42.9 mV | -29.5 to +24.4 mV |
| same | fifth sample from vcm (the second at 75 mV) | -24.9 to +31.4 mV | -16.4 to +12.0 mV |
| same | gain_error, 3 sigma | -0.119 % | -0.113 % |
| `... settling --corner ss_hot --schematic` | t_settle_ns | 37.7 ns | 37.86 ns |
| `... pm_cm --corner tt --schematic` | pm_deg | 98.0 deg | 96.58 deg |
| `... startup_mismatch --corner ff_cold --schematic --samples 3` | wake_cycles | 4 to 5 cycles | seed 1 no wake-up, seeds 2 and 3 at 6 and 4 cycles |
| `... startup_mismatch --corner ss_cold --schematic --samples 3` | wake_cycles | not run here | 5 to 7 cycles |

The "before" figures of settling and pm_cm are those of the README, and the others come from
the same commands on the cmfb as it was. The per-seed figures before and after are different
draws, as explained above.

At ff_cold seed 1 of startup_mismatch the output common mode settled 27.0 mV below vcm, outside
the 20 mV that the row allows, where the old circuit settled 1.4 mV above it. The circuit was
therefore not kept, and `netlist/cmfb.spice` is as it was. Without the vcm level of cause 2 the settled output common mode follows d, which under
the kit's mismatch models sits mostly below zero at ff_cold, where the fifth sample of the gain
bench ranged from -27.0 to +0.4 mV over the 12 seeds. The old circuit's offset of about +16 mV
at ff_cold happened to centre that spread. At ss_cold the same change narrowed the fifth
sample from -24.9 to +31.4 mV down to -16.4 to +12.0 mV. The held level also shares charge
with the refresh capacitors in each phi1, which by calculation makes the settled error
1 / (1 - 0.2) = 1.25 times d.

## Status

Open. The offset from the vcm pin yields to the cmfb (run k_c5) and the recovery in part
(runs k_c5 and p_ratio), but the first sample does not. Its spread is set by d (1 + Cg / Ct),
with Cg the gate load of the ota's xm4p and xm4n. A first sample within 20 mV for a d of 15 mV would need
Cg / Ct near 0.3, that is about 3.7 pF of sense and refresh capacitance, which the settling
row cannot carry. Removing the vcm offset also needs d itself to be centred and smaller,
because the offset now hides a d that is mostly negative at ff_cold. Both levers lie outside
the cmfb: a smaller gate load at ctl or a larger share of the sink under ctl in the ota, and
the match of the bias replica that sets vbn.

## Where d comes from

d is the common-mode balance of the ota's branches, referred to ctl: what the folding sinks
take against what the PMOS sources and the tail give. The mismatch that sets it was separated
with the kit's own switch: each instance of the kit's MOS cells takes `mm_ok`, and `mm_ok=0`
draws no mismatch for that device while the seed draws every other device as before. Gain bench
at ff_cold, 12 seeds, schematic of every block (`signoff sim CONFIG gain --corner ff_cold
--schematic --samples 12` on copies of the configuration that name the committed netlists, one
with every device of the bias block at `mm_ok=0`):

| Circuit | First sample from vcm | gain_error, 3 sigma |
|---|---|---|
| as committed | -100.8 to +38.4 mV, sigma 44.4 | -0.183 % |
| bias block without mismatch | -63.1 to -38.0 mV, sigma 7.2 | -0.180 % |

The bias block's replicas make almost all of the spread. The folding sinks follow vbn from the
diode xmn1, and so does xmn6, which feeds the vbp diode xmp1, so xmn1's own draw moves both sides
together. What is left is xmn6 (7.9 um2, 1.4 mV of threshold sigma, 1.8 % of the PMOS currents)
and xmp1 (5 um2, 1.0 mV), against 780 uA a side of the branches and 2.6 mS of ctl
transconductance: about 8 mV of sigma in d, which the ctl island's gate charge multiplies in the
first sample. The spread is therefore a matter of the bias block's replica area, which sets the
power of its replica branches. The ff_cold mean of about -50 mV without mismatch is the
systematic part, the replicas' drain levels against the ota's.

## Replica branch of vbp at four times the current

xmn6 and xmp1, with their cascodes xmn5 and xmp2, were widened four times at the same lengths,
so the branch that sets vbp carries 40 uA at the same current densities and vbp stays where it
was, while the two draws that set d shrink to half their sigma. The branch costs 30 uA more
from vdda (36 uW at tt). Gain bench, 12 seeds, schematic of every block with the tracking bias
of the note on the output-branch margin (`signoff sim CONFIG gain --corner ff_cold,ss_cold
--schematic --samples 12` on copies of the configuration that name the two netlists; only
widths differ, so each seed draws the same numbers):

| Corner | vbp branch | First sample from vcm |
|---|---|---|
| ff_cold | 10 uA | -133.2 to +3.6 mV, sigma 45.0 |
| ff_cold | 40 uA | -60.0 to +9.9 mV, sigma 18.4 |
| ss_cold | 10 uA | -102.8 to +28.0 mV, sigma 42.7 |
| ss_cold | 40 uA | -39.0 to +30.8 mV, sigma 18.6 |

gain_error (mean -/+ 3 sigma) lay within -0.171 and +0.084 % at both corners in both runs.
The spread fell by 2.4 times, but the whole circuit's operating point then failed to converge
in a clean-clone CI run on commit 2cb34dd: Newton iteration, both kinds of gmin stepping,
source stepping and ngspice's transient fallback all failed in the gain bench at ss_cold
(seeds 3 and 9), in ota_ac at ss_hot and ss_cold, in pm_diff at ss_cold, in the headroom bench
at tt, sf and ss_cold and in 3 of the 30 output-clamp runs at ss_cold, so those runs gave no
figure. The run was stopped there. On the deck of gain at ss_cold seed 3, the same deck with
only these four devices at their former widths converged by dynamic gmin stepping, and the
deck without the vcm gate capacitor but with the wide branch did not, so the wide branch alone
made the operating point fail. Why the wider vbp diode does so (its weak start-up pull-down
xsu3 now works against four times the diode, for one) was not separated, and the branch was
taken back to 10 uA. The first-sample spread therefore stays as in the first table of this
section. A narrower spread needs more replica current with a start-up and operating point
that hold, or a continuous-time common-mode amplifier that sets ctl at vbn + d before the
switched-capacitor loop takes over. Such an amplifier must sense the outputs in phi2, because
in phi1 the clamps hold them at vcm and the common-mode error shows only as a few mV across the
reset gates. Its own offset would then set the first sample, which needs its input pair at
about the area of the ota's, and it changes the cmfb's block and its stability row. It was not
built.

## Settled output common mode under mismatch

The switched-capacitor loop refreshes its sense capacitors to vcm - vbn, so it settles with the
output common mode at vcm + d, the common-mode balance of the branches referred to ctl. Under
mismatch the wake-up bench's criterion, which asks the output common mode to stay within 20 mV
of vcm, therefore reads d itself once the loop has settled.

With clkgen and adc_load at 28 and 22 transistors (doc/notes/lean-clkgen.md,
doc/notes/lean-adc-load.md), every device after them in the netlist takes another draw under
the same seed. `signoff sim signoff/wattsense.toml startup_mismatch --corner
tt,ss_hot,ff_cold,ss_cold --samples 3 -j 7` (extracted core) then gave, as the output common
mode of the last of 27 cycles after the release and the wake-up count:

| Seed | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 1 | -19.10 mV, 17 cycles | -20.73 mV, no wake-up | -15.86 mV, 14 cycles | -18.47 mV, 17 cycles |
| 2 | -2.16 mV, 10 cycles | -1.18 mV, 10 cycles | -0.12 mV, 9 cycles | -1.44 mV, 12 cycles |
| 3 | -4.07 mV, 10 cycles | -4.39 mV, 9 cycles | -1.15 mV, 8 cycles | -4.13 mV, 11 cycles |

The nominal circuit settles at +2.57 mV at tt, as the circuit before the change did (+2.55 mV
in the clean-clone CI run on commit e617e21), so the clock and ADC changes leave the loop's own
level where it was. Seed 1 is a draw with d near -20 mV, about 2.5 times the 8 mV sigma
estimated above, and at ss_hot it settles outside the criterion. The row startup_mismatch is
therefore missed at ss_hot with this draw, and stays on the pending list.

Two more attempts with the vbp replica branch at 40 uA (xmn6, xmn5, xmp1 and xmp2 four times
wider at the same lengths) were made on this circuit:

| Attempt | Start-up pull-down xsu3 | startup_mismatch, 12 runs | Operating point |
|---|---|---|---|
| 2 | 2 um (four times) | 7 to 10 cycles, settled -10.5 to -14.3 mV at every seed | ota_ac and pm_diff fail at ss_cold, the headroom bench at tt, sf and ss_cold |
| 3 | 8 um (sixteen times) | not rerun | at ss_cold the clocked run's operating point converges, but the held one of pm_diff lands 476 mV from the clocked run and ota_ac's at both swing ends (vdm of +/-0.3 V) fails; the headroom bench was not rerun |

The wide branch narrows the spread (every seed within 4 mV of the others) but shifts the
settled level by about -10 mV, and its operating point fails where the circuit's does not, so it
was taken back a second time. The runs were `signoff sim signoff/wattsense.toml ota_ac pm_diff
--corner ss_hot,ss_cold`, `signoff sim signoff/operating.toml headroom --corner tt,sf,ss_cold`
and the startup_mismatch run above, each on the netlist of its attempt. A settled output common
mode within 20 mV at every draw needs d narrowed without moving its mean, or a loop whose
refresh level follows the ctl that the branches need.

The sampler later lost the two PMOS partners of its summing-node switches
(doc/notes/noise-top-of-the-supply.md), and every device after them takes another draw. In the
clean-clone CI run on commit e9e8744 every seed of startup_mismatch woke within 8 to 11 cycles,
and the first sample of the gain bench lay -88.0 to +74.1 mV from vcm. The run deck of seed 1 at
tt on the commit before, rerun with ngspice with the partners kept but their gates tied to vdda,
so that the draws stay, still did not wake. The row is therefore met on these draws only, and d
keeps the spread estimated above.
