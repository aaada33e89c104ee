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
| 6 | reltol 3e-5, 1e-4, 3e-4 and 1e-3 on seed 1 of the gain deck at tt, as a tolerance study | gain_error -0.0381, -0.0402, -0.0451 and -0.0528 %, 30.4, 25.7, 19.3 and 14.9 s; reltol stays at 1e-4, because the settling rows read a 0.1 % band (300 uV) and 3e-4 allows 180 uV a step on a 0.6 V node |
| 7 | step limit of the clocked benches that read held samples (gain, staircase, staircase_mismatch, startup, startup_mismatch, offset, reset_clamp) from 0.5 ns to 1, 2, 5 and 10 ns on the same gain deck | 21.1, 20.0, 20.5 and 20.4 s against 25.7 s; gain_error -0.0395 and -0.0388 % at 1 and 2 ns, within the tolerance study's spread, but -0.034 and -0.031 % at 5 and 10 ns, where the high held sample moved by 20 uV. 1 ns taken: staircase at tt 0.115389 to 0.114812 % FS |
| 8 | the amplify-phase benches run their own circuit clocked for the three reference cycles, then hold its phases (one front end in the deck instead of a clocked copy beside the static one) | pm_diff at tt 63.5 s to 30.3 s; pm_diff 88.5143 to 88.5144 deg, noise 138.071 to 138.071 uV, dc_gain 93.7017 to 93.7017 dB, pm_cm 101.256 to 101.29 deg, pm_boost_n 74.3637 to 74.3637 deg, pm_boost_p 64.5709 to 64.5647 deg, headroom 37.4055 to 37.4055 mV; the reference transient at a 1 ns step limit moved vsum by 0.05 mV. Taken |
| 9 | the reference over two cycles instead of three | vsum 1.6 mV and the output cm 5 mV off the three-cycle value; not taken |
| 10 | settling at a 0.2 ns step limit instead of 0.05 ns; the cascode benches at 0.5 ns | settling at tt 114 s to 36 s, t_settle 30.388 to 30.368 ns; cascode at tt 26 s, min_cascode_ua 50.08 to 49.94, step_error -0.01967 to -0.01964 %. Taken |
| 11 | vcm at 0.2 ns instead of 0.05 ns, power at 1 ns instead of 0.1 ns, the model's clock-delay deck at 0.2 ns instead of 0.02 ns | vcm_kick at tt 13.3768 to 13.3791 mV in 23 s instead of 47; power 1.21286 mW both, 43 s instead of 89; clock delay 0.258 ns both, 14 s instead of 50. Taken |
| 12 | reset_clamp as its own deck, read 30 ns into the first phi1 after the preset cycle (130 ns) | gm_ron at ss_cold seed 19 read 0.255 against 0.221 at 330 ns, because the output cm has not settled; the deck reads at 330 ns as before (0.2211) |
| 13 | both wake-up benches end at 2802 ns, 27 cycles after the release, instead of 3602 and 3102 ns (doc/notes/startup-bench-time.md) | startup at tt: wake_cycles 9 and first_valid_cycle 18 as before |
| 14 | clkgen with 28 transistors instead of 66 and adc_load with 22 instead of 36 (doc/notes/lean-clkgen.md, doc/notes/lean-adc-load.md) | the gain deck at tt (nominal) 23.3 s to 20.2 s for clkgen and 20.3 s to 19.0 s for adc_load; with every change above, the nominal deck at tt took 12.3 s, where the deck of seed 1 took 25.7 s before the changes (ngspice alone, one thread) |

The ota's input pair now keeps its 32 fingers apart in the merged netlist (doc/notes/merged-fingers.md),
which costs about 12 % on every bench that simulates the extracted core.

Device evaluation takes 91 % of a transient's time (`rusage` of the gain deck: 14.4 s of matrix
load in 15.9 s), at about 3.6 Newton iterations per time point and 20 % of the time points
rejected. Of the 239 transistors of a bench on the extracted core, clkgen held 66 and adc_load
36, and ctrl's 60 routed standard cells (about 590 transistors) come on top in the startup bench.
The cost is close to linear in the transistor count: a copy of the gain deck at tt with a second
clkgen and a second adc_load on spare nodes (102 transistors more) took 30.4 s against 21.1 s.

## Ledger after the changes

Run time of each bench's runs in the clean-clone CI run on commit b5c5115, summed from each run
folder's deck and log times, so with the machine loaded as CI loads it (up to 16 processes on
8 cores while both configurations ran, 8 after). The model bench gives its own ngspice CPU time.

| Bench | Runs | Before (run on b05b463, s) | After (s) |
|---|---|---|---|
| gain | 120 | 4383 | 3042 |
| staircase | 4 | 3376 | 2074 |
| startup | 4 | 2945 | 1778 |
| staircase_mismatch | 12 | 1636 | 973 |
| startup_mismatch | 12 | 1679 | 972 |
| offset | 30 | 474 | 386 |
| settling | 4 | 748 | 227 |
| noise, ota_ac, pm_diff, pm_cm, pm_boost_n, pm_boost_p, boost_window | 29 | 2293 | 716 |
| vcm, power | 5 | 264 | 128 |
| model (ngspice CPU) | 4 | about 1000 | 419 |
| reset_clamp (operating) | 120 | 3700 | 2667 |
| headroom, cascode, cascode_82 (operating) | 18 | 2802 | 655 |

## Status

Met. The clean-clone CI run of 2026-12-26 on commit b5c5115 took 1516 s (25 minutes) with
exit 0: `signoff/operating.toml` 426 s for its rows, `signoff/wattsense.toml` 1374 s for its
rows and 82 s for its five faults, side by side. ci_time is off the pending list. The runs
before took 2591 to 2812 s on this machine, and 3207 s on the machine that runs CI, which is
about 14 % slower, so by that ratio the same tree would take about 1730 s there. The largest parts now are the
120 gain runs and the 120 output-clamp runs. The smaller clkgen and adc_load changed the
mismatch draws of every later device, and seed 1 of startup_mismatch at ss_hot now settles
outside the wake criterion (doc/notes/output-cm-under-mismatch.md), which stands on the pending
list.

## With the front end drawn

Drawing the sampler, cmfb, bias and clkgen, and the zero-input mode with its two benches, brought
the clean-clone CI run on commit d3cd71b to 2074 s, with exit 0. Its CPU was not the cause: the
wattsense rows took about 12,500 s of run time against 10,700 s before, and the 120 runs of the
output clamp's deck, now read in the gain bench, had left `signoff/operating.toml`, which ended
after 158 s. signoff dispatches the locked rows first, in the order of the locked limits file,
and then the project's rows in the order of `signoff/wattsense.toml`. The project's long runs,
zero_edges (two runs of about 450 s), startup_mismatch and staircase_mismatch, were dispatched
last, and zero_edges ran alone at the end from 1443 to 1893 s of the rows.

Three changes followed, each without a row's limit or sample count changed:

| Change | Effect |
|---|---|
| zero_edges, startup_mismatch and staircase_mismatch first among the project's rows of `signoff/wattsense.toml` | the long runs overlap the short ones |
| the wake-up bench (startup) ends 23 cycles after the release instead of 27 | its rows read the wake-up (at most 20 cycles) and ctrl's first valid cycle (18); startup_mismatch, which needs five still cycles after the wake-up, keeps its 27 |
| zero_edges moves cal over five offsets, -0.1 to +0.1 ns about the fall of phi1, instead of seven, -0.2 to +0.2 ns | the runs at -0.2 and +0.2 ns were plain captures of the flip-flop |

The clean-clone CI run on commit 4f7796d then took 1614 s with exit 0: `signoff/operating.toml`
158 s, the wattsense rows 1445 s and its five faults 107 s. Run times of its benches, summed from
each run folder's deck and log times (the model bench is left out, since its decks run in one
folder):

| Bench | Runs | Time (s) | Dispatched at (s) | Last end (s) |
|---|---|---|---|---|
| gain | 120 | 2631 | 157 | 666 |
| startup | 4 | 1718 | 770 | 1236 |
| staircase | 4 | 1679 | 75 | 498 |
| startup_mismatch | 12 | 1224 | 933 | 1356 |
| staircase_mismatch | 12 | 1167 | 1244 | 1502 |
| zero_edges | 2 | 749 | 891 | 1304 |
| offset | 30 | 397 | 716 | 783 |
| settling | 4 | 351 | 75 | 171 |
| every other deck | 53 | 1019 | | |

A configuration of its own for the project's long rows, run beside the others from the start,
was drafted and not kept, since the run on 4f7796d met the time without it. The clean-clone run on
commit a47fb2b, which adds only records and a shared picture helper to 4f7796d, took 1511 s with
exit 0: `signoff/operating.toml` 132 s, the wattsense rows 1358 s and its faults 95 s. The run on
commit 7340305 (documents and a configuration comment more) took 1614 s with exit 0:
`signoff/operating.toml` 140 s, the wattsense rows 1430 s and its faults 124 s.

The clean-clone run on commit e9e8744, whose sampler lost the summing-node switches' PMOS
partners and which adds the row noise_fast_hot_high, took 836 s with exit 0:
`signoff/operating.toml` 70 s, the wattsense rows 732 s and its faults 68 s. Every bench ran in
about half its time of the run on 4f7796d:

| Bench | Runs | Time (s) |
|---|---|---|
| startup | 4 | 1108 |
| gain | 120 | 1094 |
| staircase | 4 | 731 |
| startup_mismatch | 12 | 584 |
| staircase_mismatch | 12 | 520 |
| zero_edges | 2 | 480 |
| offset | 30 | 225 |
| settling | 4 | 158 |

The machine made the change, not the circuit. On the day of that run, with nothing else on the
machine but the two runs, `signoff sim signoff/wattsense.toml staircase --corner tt` took 152 s
on commit 894dfe0, whose sampler still had the partners, and 147 s on e9e8744. The first
clean-clone run on commit 895c5c6 stopped after 14 minutes with the wake-up bench's operating
point failed at ss_cold (doc/notes/noise-top-of-the-supply.md).

The clean-clone run on commit 57892b9, which adds only the records of the run on e9e8744, took
839 s with exit 0 and the same figures: `signoff/operating.toml` 77 s, the wattsense rows 732 s
and its faults 58 s.

The clean-clone run on commit fa32ffa (documents and the pending list's wording) took 815 s with
exit 0 and the same verdicts: `signoff/operating.toml` 81 s, the wattsense rows 711 s and its
faults 62 s.
