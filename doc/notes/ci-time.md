# CI time

## Failure

The clean-clone CI runs of 2026-12-26 before this change took 2588 to 2751 s on this 8-core
machine against the 30 minute aim. The configurations ran one after another, and the startup
testbench, with ctrl's routed gates in the transistor circuit, took 13 to 14 minutes a corner.

## Ledger

Each bench was run once at tt with one core (`signoff sim CONFIG BENCH --corner tt -j 1`, with
`--samples 2` for the mismatch benches), on the extracted core with its fingers merged and every
other block its schematic, while other runs loaded the machine to 6 to 10 processes, as CI does.
Counts are the runs that `signoff run signoff/wattsense.toml` makes for its rows.

| Bench | One run (s) | Runs | CPU (s) |
|---|---|---|---|
| gain | 29 | 120 | 3500 |
| startup (after the change below) | about 600 | 4 | 2400 |
| staircase | 488 | 4 | 1950 |
| startup_mismatch (after the change below) | about 90 | 12 | 1100 |
| model | 251 | 4 | 1000 |
| staircase_mismatch | 81 | 12 | 980 |
| noise | 140 | 5 | 700 |
| offset | 19 | 30 | 570 |
| settling | 137 | 4 | 550 |
| pm_cm, ota_ac, pm_diff, pm_boost_p, boost_window, pm_boost_n | 66 to 127 | 24 | 2230 |
| power | 100 | 1 | 100 |

The rows of `signoff/wattsense.toml` take about 15,000 s of CPU, 31 minutes on 8 cores at best,
before `signoff/operating.toml` (120 output-clamp runs among its rows), the five faults, the
drawing, extraction and flow. A deck runs about a third slower on a fully loaded machine (the
gain deck at tt took 19.1 s of CPU with four other runs on the machine and 25.5 s with about
eight).

In the AC benches the clocked reference transient (three cycles of the whole circuit, with the
static amplify-phase circuit beside it in the same deck) takes about half of each run. The
ota_ac deck at tt took 59 s for the reference alone and 100 s in all.

## Attempts

| Attempt | Change | Effect |
|---|---|---|
| 1 | both wake-up benches start from the operating point with pd high (doc/notes/startup-bench-time.md) | startup at tt 15 min 6 s to 9 min 52 s, startup_mismatch 3 seeds 6 min 9 s to 5 min 23 s, figures unchanged |
| 2 | make runs independent targets and the three configurations side by side (`MAKEFLAGS += -j8`) | removes the idle cores at the end of each configuration and of the build steps; the stock flow runs without the caller's make flags, because its makefile breaks under parallel jobs |
| 3 | the reference transient of the AC benches capped at 0.5 ns instead of 0.1 ns | ota_ac 120 s to 118 s, pm_diff 89 s to 96 s at tt: the step is set by the clock edges, not by the cap; taken back |
| 4 | KLU instead of Sparse for the gain deck | 25.5 s to 22.8 s of CPU; not taken, because KLU breaks .noise and one solver for every deck keeps the figures comparable |
| 5 | reltol 3e-4 or 1e-3, trtol 14 or 28 on the gain deck | 14 to 33 % less CPU, but the held samples moved by 0.007 to 0.016 % of the 300 mV step, which the gain rows measure; not taken |

The ota's input pair now keeps its 32 fingers apart in the merged netlist (doc/notes/merged-fingers.md),
which costs about 12 % on every bench that simulates the extracted core.

Device evaluation takes 91 % of a transient's time (`rusage` of the gain deck: 14.4 s of matrix
load in 15.9 s), at about 3.6 Newton iterations per time point and 20 % of the time points
rejected. Of the 235 transistors of a bench on the extracted core, clkgen holds 66 and adc_load
36, and ctrl's 60 routed standard cells come on top in the startup bench.

## Status

Open. The clean-clone CI run of 2026-12-26 on commit e617e21 took 2591 s with exit 0: the rows
of `signoff/wattsense.toml` 2253 s, `signoff/operating.toml` 805 s beside them, and the five
faults 279 s after them. The earlier runs took 2588 to 2751 s with the configurations one after
another. The wake-up and side-by-side changes came out about even against the pair kept apart,
the vcm bench and the circuit changes of the same run. Since the rows of one configuration take
about 31 minutes of the 8 cores at best, 30 minutes needs less CPU per row, such as fewer
devices in clkgen and adc_load, which every transient simulates, or a shorter reference
transient in the AC benches once the output common mode settles in fewer cycles (the note on
the output common mode under mismatch). A first start of the same CI run on commit 2cb34dd was
stopped after 27 minutes, because the operating point of the whole circuit failed in several
runs with the vbp replica branch at 40 uA. A last run on a fresh clone of commit b05b463, after
only documents changed, took 2812 s with the same figures, so the time moves by about 8 %
between runs of the same tree on this machine.
