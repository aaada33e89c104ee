# Lean clkgen

clkgen turns phi1 and phi2 into the switch phases of the sampler and the cmfb with 28
transistors, where it had 66. Its ports, its logic and the order of the edges at the switches are
unchanged. Every output is driven by a plain inverter, and the skew between complements comes
from stage depth and sizing instead of transmission-gate splits with cross keepers. A bench of
the whole front end now holds 201 transistors in place of 239.

## Design

p1eb is the inverted phi1 pin and p1e the inverse of p1eb, with no buffer in front. p1eb therefore
leads p1e by about 30 ps (45 ps at ss_hot), and its edge follows the 0.2 ns edge of the bench's
phi1. Outside clkgen p1eb drove only the two 1 um PMOS partners of the summing-node switches,
which were later removed (doc/notes/noise-top-of-the-supply.md), so it now loads only p1e's
inverter and the p1d delay.

The late fall of p1d comes from one skewed inverter on p1eb. Its pull-down (xyn, 0.15/2.8 um)
discharges node y slowly after phi1 falls, while its pull-up at full strength lets y, and with it
p1d, follow the rise of phi1 at once. Because the stage delays only the one edge, no gate is
needed. Two small inverters (s and n1) square the ramp on y, and n2 and the output stage drive
p1d.

p1db is taken from n1 through an always-on pass gate (m) and an inverter, so it has the same depth
as p1d. The pass gate's narrow PMOS slows the rise of m, which holds the fall of p1db behind the
rise of p1d, and the n2 NMOS above the 2:1 ratio brings the rise of p1d forward. The vcm kick
follows this lag closely (see Attempts).

p2 is phi2 and not p1d, as before: a NOR of the inverted phi2 pin and the p1d line, followed by
p2b and p2 as two inverters in series. The pin inverter is weak (0.5/1 um), so p2b rises after ck
has opened the ADC's bottom plates (gate node ke of adc_load).

### Delays and edges

Delays are from the 50 % crossing of the pin at clkgen's input to the 50 % crossing of the
output, and edges are 10 to 90 %, all in ns. They were read in the whole front end (OTA core
extracted, every other block its schematic) in the second cycle of a vcm-bench stimulus, with a
probe deck that is not committed.

| Output edge | On | Delay tt | Edge tt | Delay ss_hot | Edge ss_hot | Delay ff_cold | Edge ff_cold |
|---|---|---|---|---|---|---|---|
| p1e fall | phi1 fall | 0.093 | 0.028 | 0.127 | 0.039 | 0.068 | 0.024 |
| p1eb rise | phi1 fall | 0.062 | 0.083 | 0.082 | 0.090 | 0.045 | 0.072 |
| p1d fall | phi1 fall | 1.275 | 0.100 | 2.130 | 0.151 | 0.905 | 0.077 |
| p1db rise | phi1 fall | 1.312 | 0.189 | 2.183 | 0.280 | 0.933 | 0.138 |
| p2 rise | phi2 rise | 0.255 | 0.050 | 0.375 | 0.073 | 0.184 | 0.037 |
| p2b fall | phi2 rise | 0.212 | 0.079 | 0.307 | 0.113 | 0.155 | 0.063 |
| p2 fall | phi2 fall | 0.270 | 0.042 | 0.394 | 0.064 | 0.196 | 0.031 |
| p2b rise | phi2 fall | 0.226 | 0.089 | 0.323 | 0.126 | 0.166 | 0.067 |
| p1e rise | phi1 rise | 0.093 | 0.033 | 0.124 | 0.042 | 0.069 | 0.028 |
| p1eb fall | phi1 rise | 0.065 | 0.071 | 0.084 | 0.077 | 0.050 | 0.067 |
| p1d rise | phi1 rise | 0.360 | 0.117 | 0.535 | 0.174 | 0.258 | 0.085 |
| p1db fall | phi1 rise | 0.443 | 0.168 | 0.660 | 0.246 | 0.314 | 0.130 |

The loads are about 1.4 pF on p1d, 1.1 pF on p1db, 80 fF on p2b, 60 fF on p2 and 50 fF on each of
p1e and p1eb. Every edge is under 0.3 ns at every corner.

### Timing rules

Each cell gives the figure of the previous circuit, then that of this one.

| Relation | Aim | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| p1e fall to p1d fall, ns | at least 0.5 | 1.155, 1.181 | 1.776, 2.003 | 0.874, 0.837 | 1.449, 1.653 |
| p1d leaving 90 % to p2 reaching 10 %, ns | above 0 | 1.872, 2.003 | 1.270, 1.281 | 2.139, 2.297 | 1.599, 1.627 |
| p1d fall to p1db rise, ps | 25 to 60 | 44, 37 | 63, 53 | 32, 29 | 61, 49 |
| p1d rise to p1db fall, ps | 25 to 140 | 33, 82 | 49, 124 | 25, 56 | 47, 132 |
| ke fall to p2b rise, ps | above 0 | 130, 81 | 214, 125 | 88, 56 | 206, 121 |
| adc track gate (tg) fall to p1d rise, ps | above 0 | 132, 81 | 209, 131 | 83, 47 | 209, 127 |

The first two aims are the architecture's rules. The two p1db windows are the lags for which the
attempts below kept the vcm kick near or under its previous figure, and the other relations keep
the order of the previous circuit.

## Device count

| Group | Before | After |
|---|---|---|
| phi1 input buffer | 4 | 0 |
| p1e and p1eb (split, keepers, drivers) | 12 | 4 |
| p1d delay (chain and gate, now the skewed stage and two inverters) | 12 | 6 |
| p1d split and drivers | 14 | 4 |
| p1db drivers (now with the pass gate) | 6 | 4 |
| p2 (pin inverter, gate, split, drivers) | 18 | 10 |
| Total | 66 | 28 |

## Runs before and after

Every run is `signoff sim signoff/wattsense.toml BENCH --corner CORNER -j 1 --out build/...`,
with `--samples N` where given, on the extracted OTA core with every other block its schematic.
The runs before were made on the unchanged netlist. Where a row says so, the run before used a
copy of the configuration whose clkgen schematic is a copy of the previous netlist, made after
the change. Mismatch figures give the two seeds, then the row's mean -/+ 3 sigma.

| Row figure | Corner, seeds | Before | After |
|---|---|---|---|
| vcm_kick_mv | tt | 13.38 | 12.49 |
| vcm_kick_mv | ss_hot | 13.05 | 11.76 |
| vcm_kick_mv | ff_cold | 14.80 | 13.60 |
| vcm_kick_mv | ss_cold | 12.72 | 11.03 |
| t_settle_ns | ss_hot | 38.13 | 37.95 |
| t_settle_ns | tt | 30.39 | 30.21 |
| gain_error_pct | tt, no mismatch | -0.0666 | -0.0663 |
| gain_error_pct | ff_cold, no mismatch (before: copy of the configuration) | -0.1164 | -0.1143 |
| gain_error_pct | tt, 2 seeds | -0.0402, -0.0272 (-0.061 to -0.006) | -0.1225, -0.0910 (-0.174 to -0.040) |
| gain_error_pct | ff_cold, 2 seeds | -0.0825, -0.0750 (-0.094 to -0.063) | -0.1601, -0.1230 (-0.220 to -0.063) |
| vos_mv | tt, no mismatch (before: copy of the configuration) | -0.106 | -0.096 |
| vos_mv | tt, 2 seeds | 0.564, 1.747 (-1.35 to +3.66) | 0.228, 1.048 (-1.10 to +2.38) |
| worst_error_pct | tt (staircase) | 0.1154 | 0.0977 |

With the full 30 seeds of the rows (`--samples` left at the row's count), on the new circuit:

| Row figure | Corner | CI run on e617e21 (previous circuit) | After |
|---|---|---|---|
| gain_error_pct, mean -/+ 3 sigma of 30 seeds | tt | -0.244 to +0.141 | -0.300 to +0.165 |
| gain_error_pct, mean -/+ 3 sigma of 30 seeds | ff_cold | -0.283 (worst) | -0.345 to +0.117 |
| vos_mv, mean -/+ 3 sigma of 30 seeds | tt | -3.30 to +3.15 | -3.40 to +3.68 |

The wider ranges come from the new draws (see Mismatch draws), not from the circuit.

### Run time

The gain bench at tt without mismatch (`signoff sim CONFIG gain --corner tt --samples 0 -j 1`)
was run twice as a pair, the previous circuit (copy of the configuration) beside the new one, so
that both saw the same load. The previous circuit took 23.3 and 23.8 s of wall time (22.9 and
23.4 s of user time), the new one 20.2 and 20.0 s (19.7 s). A single run beside a vcm run took
29.1 s before the change and 23 s after it, on a machine with other load.

## Mismatch draws

The kit draws mismatch per instance in netlist order, and clkgen is the first block, so the 38
fewer transistors give every later device other draws under each seed. The seeded figures above
are therefore different draws before and after. A copy of the new clkgen with 38 tied-off
devices added at its end (19 of each type, to restore the 33 and 33 of before) gives back the
previous draws downstream. With it, the 30 seeds read as follows (`signoff sim CONFIG BENCH
--corner CORNER -j 1` on a copy of the configuration whose clkgen schematic is the padded copy, not committed).

| Row figure | Corner | CI run on e617e21 (previous circuit) | New circuit, previous draws |
|---|---|---|---|
| gain_error_pct | tt | -0.244 to +0.141 | -0.244 to +0.144 |
| gain_error_pct | ff_cold | -0.283 (worst) | -0.281 to +0.082 |
| vos_mv | tt | -3.30 to +3.15 | -3.29 to +3.16 |

The circuit itself therefore leaves these rows where they were. The committed netlist has no
padding, since it would bring back the evaluation cost, and the rows are judged on the draws it
gives.

## Attempts

The attempts used copies of the configuration in the build folder with clkgen's schematic
pointed at each candidate, and a copy of the vcm bench that also prints the extreme deviation of
the pin in windows around the rise of p1d, the fall of p1d and the fall of ck, with the lag of
p1db and the edges of both lines. Neither is committed. The figure is `vcm_kick_mv` at tt, with
the OTA core extracted.

| Attempt | p1db from | vcm_kick_mv | Lag at the rise and the fall of p1d | What was wrong |
|---|---|---|---|---|
| 1 | inverter on n1, one stage ahead of p1d's output stage | 18.62 | -17 and +26 ps | p1db fell ahead of p1d's rise. p2b, then a NAND of the phi2 pin and p1db, rose 0.09 ns after phi2, before ke (0.14 ns) |
| 2 | inverter on the p1d line | 43.61 | +109 and +119 ps | the PMOS gates' charge came after the NMOS gates' at the fall |
| 3 | inverter after a further stage on n2 | 33.66 | +99 and +108 ps | the same, at the fall |
| 4 | NAND of n1 and p1d | 12.90 | +97 and +63 ps | the rise of p1db took 0.29 ns at tt, because n1 still carried the ramp of y |
| 5 | NAND of n1 and p1d, squaring inverter s added | 12.18 (14.29 at ss_cold) | +97 and +79 ps | the rise of p1db took 0.35 ns at ss_hot, and the NAND's wait for p1d made the lag at the rise 150 ps at ss_cold |
| 6 | pass gate of 6/12 um and inverter | 14.80 | +21 and +24 ps | both lags too short |
| 7 | pass gate of 3/6 um | 13.34 (12.22 at ss_cold) | +49 and +45 ps | p1db edges 0.27 and 0.31 ns at ss_hot |
| 8 | pass gate of 3/4 um, n2 NMOS 8 um, p1db driver 14/28 um | 12.46 | +83 and +37 ps | none, kept |

The circuit kept is attempt 8 with the delay device at 0.15/2.8 um in place of 0.3/4.5 um, which
gives the same delay for a third of the gate area on p1eb, and with the p2 stages below.

At the fall of p1d the lag must stay near 25 to 60 ps. Beyond about 100 ps the PMOS charge lands
after the NMOS charge has already dipped the pin (attempts 2 and 3). At the rise a longer lag, up
to about 130 ps, lowers the kick, and a lead raises it (attempt 1).

The p2 stage was also tried with a 2/4 um p2b inverter. Its edges were 0.10 ns at tt and 0.17 ns
at ss_hot, against 0.08 and 0.11 ns before, and the 3/6 um inverter of the previous circuit was
restored.

## In CI

The rows not listed above (noise, the AC rows, power, startup and startup_mismatch,
staircase_mismatch, the staircase at the other corners, the model rows and the operating rows)
were first run on this clkgen, together with the adc_load of doc/notes/lean-adc-load.md, in the
clean-clone CI run on commit b5c5115. Every row kept its limit there except startup_mismatch at
ss_hot on seed 1, a draw that the smaller device count brought (doc/notes/output-cm-under-mismatch.md), and the headroom row, which was open before.
The nominal circuit's settled output common mode stayed at +2.57 mV at tt (+2.55 mV before).

## Drawn

With clkgen drawn, about 7 fF of wiring on y made the 0.15/2.8 um pull-down nearly double the
delay from p1e's fall to p1d's, so xyn is now 0.15/1.4 um, which gives the schematic's delay
within 0.16 ns at every corner on the extracted cell (doc/notes/drawn-clkgen.md).
