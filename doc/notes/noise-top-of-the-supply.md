# Noise at ff, 1.32 V and 105 C

## Failure

The noise rows ran at the four corners and at ff with bcs passives, 1.08 V and 105 C
(noise_fast_hot). With the same devices at 1.32 V and 105 C, the noise bench read 175.1 uV
against the specification's 170 uV, with 153.5 uV from the phi1 charge and 84.4 uV from the
amplify phase (`signoff sim signoff/wattsense.toml noise --corner ff_cold` on commit 894dfe0,
which adds this case as the row noise_fast_hot_high, the seven drawn cells extracted). At
1.08 V the same devices gave 167.0 uV (141.6 and 88.6 uV). From 1.08 to 1.32 V the phi1 term
grew by 12 uV, nine tenths of it in power between 10 MHz and 1 GHz of the island charge's
spectrum (the ngspice reruns below), which points to thermal noise sampled in phi1.

## Cause

The phi1 deck of that run was rerun with ngspice at 1.08 and 1.32 V, with one summary point per
frequency point (`noise v(qp, qn) vrail dec 20 10k 10g 1`), so that the integrated plot lists
the noise of every device. The components' sum agrees with the deck's total. Input-referred,
each device of a pair on its own:

| Device | 1.08 V (uV) | 1.32 V (uV) |
|---|---|---|
| NMOS summing-node switches xsp, xsn | 85.9 | 72.0 |
| PMOS partners xspq, xsnq | 44.2 | 76.0 |
| tap resistors rtapp, rtapn | 18.4 | 19.9 |
| PMOS input gates xinpp, xinnp | 12.1 | 13.7 |
| phi1 total | 141.6 | 153.5 |

The tracking bias lifts vcmi with the supply. In the phi1 operating point it sits at 0.500 V at
1.08 V and 0.737 V at 1.32 V, so the partner, whose gate is at 0 V, conducts 0.218 mS beside the
NMOS's 0.360 mS at 1.32 V, against about a seventh of the NMOS's conductance at 1.08 V.

The kit's sg13_lv_pmos gives a channel noise current of 1.88 to 1.90 times 4kT gds at zero
Vds, and sg13_lv_nmos 1.02 to 1.04 times. This was read from a small deck with one device
between two DC levels at ff 105 C, ss 105 C, tt 27 C and sf 27 C, for PMOS from 1/0.13 um to
10/1 um and NMOS at 2/0.13 and 4/0.26 um. A switch at zero Vds leaves kT C on the island whatever
its resistance, and two switches in parallel leave kT C times the mean of their factors weighted
by conductance. From the listing's shares that mean is 1.15 at 1.08 V and 1.37 at 1.32 V, which
predicts 149.0 uV for the four switches at 1.32 V from the 136.7 uV at 1.08 V. The listing gives
148.1 uV.

## Fix

The partners were added when vcmi sat near 0.65 V at sf, where the slow NMOS alone left part of
the last step on the island (the first pass of doc/crossings.rst). The tracking bias now holds
vcmi at sf at 0.549 V, where the NMOS of 2/0.13 um conducts 0.297 mS alone (0.337 mS with its
partner), a time constant of about 5 ns on the island against about 50 ns of p1e. The partners are
removed from `netlist/sampler.spice` and from the drawing, and the sampler loses its p1eb pin.
clkgen keeps p1eb, which drives p1e and the p1d delay.

A longer NMOS switch was weighed as well. In the kit's model the 0.13 um device conducts least
for its W/L: at sf 2/0.18 um conducts 0.418 mS and 2/0.26 um 0.461 mS, for 1.4 and 2 times the
gate area. The NMOS of 2/0.13 um had enough conductance, so its size stays.

## Attempts

| Attempt | Change | noise_fast_hot_high | noise_fast_hot | Other runs |
|---|---|---|---|---|
| 1 | PMOS partners of the summing-node switches removed | 158.85 uV (134.72, 84.16) | 161.32 uV (134.96, 88.38) | settling 39.54 ns at ss_hot, step_error -0.179 % at sf |

The runs were `signoff sim sweeps/crossings.toml noise` over the corners below, `signoff sim
signoff/wattsense.toml settling --corner ss_hot` and `signoff sim signoff/operating.toml cascode
headroom --corner sf,ss_hot,ff_hot,ff_cold` on commit 895c5c6, the seven drawn cells extracted.
The headroom rows did not move (19.09 mV at ss_hot and 19.25 mV at ff_hot).

## Result

`signoff sim sweeps/crossings.toml noise --corner CORNERS --at vdd=1.08,1.2,1.32 --at temp=105`,
on commit 894dfe0 (before) and 895c5c6 (after), the seven drawn cells extracted. vcore is 0.7 V
with ss transistors, 1.0 V with ff and 0.85 V otherwise. Input-referred noise in uV:

| Transistors, passives | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| ff, bcs | 167.05 to 161.32 | 170.95 to 159.76 | 175.15 to 158.85 |
| ss, bcs | 168.26 to 167.90 | 164.83 to 163.66 | 165.01 to 160.39 |
| sf, typical | 159.92 to 156.22 | 162.62 to 152.89 | 166.79 to 150.86 |
| tt, typical | 156.30 to 155.15 | 156.72 to 152.39 | 159.73 to 150.63 |
| fs, typical | 154.82 to 154.39 | 153.79 to 152.15 | 155.29 to 150.62 |
| ss, wcs | 153.86 to 153.60 | 150.07 to 149.39 | 149.05 to 146.06 |
| ff, wcs | 150.14 to 146.32 | 152.82 to 144.66 | 156.16 to 143.66 |

Before the change ff with bcs passives also failed at 1.2 V. Now the noisiest case is ss with bcs
passives at 1.08 V and 105 C, 167.90 uV (phi1 135.19, amplify phase 99.57 uV), 1.2 % under the
limit. Its vcmi is 0.39 V, where the partner hardly conducted, so the change leaves it almost
where it was. No row holds it, because a corner with ss transistors and bcs passives would run
every row of the configuration.

The clean-clone CI run on commit e9e8744 read 158.85 uV on noise_fast_hot_high, 161.32 uV on
noise_fast_hot and 134.81 to 153.60 uV on the noise row at the four corners, with settling at
most 39.54 ns (ss_hot) and step_error -0.179 % at sf. The settling bench at the sf crossing
settles the falling step to -299.46 mV (doc/crossings.rst).

## Side effects

The first clean-clone CI run on commit 895c5c6 failed the rows startup and startup_valid at
ss_cold, because the wake-up bench's powered-down operating point did not converge: gmin stepping
failed and source stepping stalled at 0.13 V of supply. The bench's .nodeset holds the bias lines
at their powered-down levels, and it now also puts the summing nodes at vcmi's powered-down level
of 0 V, where p1e holds them through their switches. A copy of that run's deck converged by gmin
stepping with it, and `signoff sim signoff/wattsense.toml startup --corner
ss_cold,tt,ss_hot,ff_cold` then read 8 to 11 cycles. The wake-up bench under mismatch takes the
same starting values.

Two devices fewer in the sampler renumber every device after it, so each seed draws other
mismatch values. On the new draws startup_mismatch wakes within 8 to 11 cycles at every seed
and corner, and the first-sample common mode of the gain bench spans -88.0 to +74.1 mV (-137.8 to
+45.9 mV in the CI run on 4f7796d). Neither comes from the change itself. The run deck of startup_mismatch
at tt, seed 1, on commit 894dfe0, rerun with ngspice with both partners kept but their gates tied
to vdda, so that the draws stay, still gave no wake-up. The spread of the branches' common-mode
balance described in doc/notes/output-cm-under-mismatch.md is unchanged, and another draw can
bring a seed outside the 20 mV of the wake criterion again.

The planted fault `tests/faults/ota_diff_cap_dropped.patch` read 172.8 uV on noise_fast_hot
before. On a copy of commit 895c5c6 with the patch applied it reads 167.26 uV there and
165.00 uV on noise_fast_hot_high, and pm_diff, pm_cm and both boost-window rows hold (`signoff
sim signoff/wattsense.toml noise pm_diff pm_cm boost_window`). No row catches it now, and it
stands on `signoff/pending` as a listed miss.
