# Run time of the wake-up benches

## Failure

The startup testbench runs ctrl's routed gates on the transistor circuit for 5.5 us, of which
the first 2 us (20 cycles) were powered down, and took 13 to 14 minutes a corner in CI. The
wake-up bench under mismatch spent 0.5 us of its 3.5 us powered down, in 12 runs. Both are long
poles of the CI run against its 30 minute aim.

## Cause

A powered-down cycle costs as much simulation time as an active one. Every transistor of the
front end and of ctrl's 60 standard cells is evaluated at every time step, and the clock edges
set the steps whether pd is high or not. On the schematic at tt the startup bench took 905 s with
20 powered-down cycles and 590 s with one, in proportion to the simulated time (5502 and 3602 ns)
to within 1 %.

## Fix

Both benches start from the operating point with pd high, because that is the state that any
long power-down leaves. In the startup bench rst_n is low in the operating point, so ctrl's
asynchronous reset holds pd and preset high. rst_n rises at 20 ns and en at 90 ns, and ctrl
releases pd on the phi1 rise at 100 ns. One clock cycle therefore runs powered down, and every
switch has been through both phases before the release. The mismatch bench drops pd from its
source at 100 ns and preset at 700 ns.

Both runs end at 2802 ns, 27 cycles after the release. That takes in ctrl's valid flag, which
rises at cycle 18 at every corner, and 7 cycles beyond the limit of 20. In the clean-clone CI run
on commit e617e21, which ran 35 cycles after the release, every sample from cycle 16 on lay within
3 uV of the last one at every corner. The post lines of both benches take the release at 100 ns
(`--release-ns 100`). The runs first ended at 3602 and 3102 ns with a 0.5 ns step limit, and
doc/notes/ci-time.md gives the change to the present length and a 1 ns limit.

## Operating point check

When Newton iteration, gmin stepping and source stepping all fail, ngspice 45 runs a transient
from zero (its optran, 10 us at 100 ns steps by default) and starts the analysis from the end of
it. It reports this only in two notes, so a run could start with ctrl's flip-flops in no
defined state (and clkgen's keepers, in the clkgen of that time). Both decks give `optran 1 1 1 0 10u 0` before `run`. The zero step
deselects the fallback, and the first three arguments keep Newton iteration, dynamic gmin
stepping and source stepping as they are by default. A failed operating point then stops the run
with `Error: The operating point could not be simulated successfully.` and `run simulation(s)
aborted`, which signoff takes as a failed run, and no waveform file is written for the post
script.

On the schematic the operating point of the startup bench needs dynamic gmin stepping at tt and
ff_cold. At ss_cold both kinds of gmin stepping fail and source stepping completes, so that
corner stands closest to the fallback. At tt every storage node of ctrl's flip-flops is at a
rail in the operating point, and pd and preset are at 1.2 V.

The failure was shown on a copy of the project outside the tree, whose startup bench gave
`optran 1 0 0 0 10u 0` so that Newton iteration ran alone and did not converge.
`signoff sim signoff/wattsense.toml startup --corner tt --schematic -j 1` on that copy ended
after 3.6 s with exit 1, both rows not measured and the two errors above in the log.

## Runs

Every run below is on the schematic, one ngspice thread each, on a machine shared with other
runs (load 5 to 9 on 8 cores), so the run times compare only with each other.

`signoff sim signoff/wattsense.toml startup --corner tt --schematic -j 1`, with the old bench
and with the new one side by side, on the same netlists:

| Figure | 20 cycles powered down | From the operating point |
|---|---|---|
| run time | 905 s | 590 s |
| wake_cycles | 8 | 8 |
| first_valid_cycle | 18 | 18 |
| valid_after_wake_cycles | 10 | 10 |
| first_ocm_mv | 599.079 | 599.092 |

The 35 samples after the release agree within 0.2 mV (cycle 1, halfway through the wake-up)
and within 2 uV from cycle 12 on. The output common mode of each sample agrees within 0.42 mV.
These differences come from the shorter power-down, which leaves a different time grid.

`signoff sim signoff/wattsense.toml startup --corner ss_cold,ff_cold --schematic -j 2`, both
corners side by side, with the old bench and later with the new one:

| Corner | Bench | Run time | wake_cycles | first_valid_cycle | valid_after_wake_cycles | first_ocm_mv |
|---|---|---|---|---|---|---|
| ss_cold | 20 cycles powered down | 927 s | 10 | 18 | 8 | 538.639 |
| ss_cold | from the operating point | 722 s | 10 | 18 | 8 | 538.673 |
| ff_cold | 20 cycles powered down | 932 s | 6 | 18 | 12 | 658.935 |
| ff_cold | from the operating point | 732 s | 6 | 18 | 12 | 658.825 |

At both corners the samples agree within 0.08 mV (cycle 1) and within 3 uV from cycle 12 on,
and the output common mode within 0.34 mV.

`signoff sim signoff/wattsense.toml startup_mismatch --corner tt --schematic --samples 3 -j 1`,
on two copies of the tree that differ only in the bench and its post line:

| Sample | Bench | Run time | wake_cycles | first_ocm_mv |
|---|---|---|---|---|
| 1 | 5 cycles powered down | 136 s | 7 | 599.163 |
| 1 | from the operating point | 117 s | 7 | 599.175 |
| 2 | 5 cycles powered down | 251 s | 9 | 598.503 |
| 2 | from the operating point | 220 s | 9 | 598.574 |
| 3 | 5 cycles powered down | 114 s | 13 | 598.770 |
| 3 | from the operating point | 102 s | 13 | 598.782 |

The three samples ran one after the other in each copy, and the two copies side by side. The
30 samples of each seed agree within 0.14 mV, and within 4 uV from cycle 12 on.

## Status

Applied to both benches. In the clean-clone CI run on commit e617e21 (extracted core, with the
bias and sampler changes of that run) startup read 8 to 11 cycles with valid 7 to 10 cycles after
the wake-up, and startup_mismatch 7 to 12 cycles, with no failed operating point in either.
