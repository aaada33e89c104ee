# Transient step limit of the long benches

## Failure

With the OTA core extracted, every transistor finger is its own device, and the gain bench took
90 s a seed at ss_hot (`signoff sim signoff/wattsense.toml gain --corner ss_hot --samples 2`,
machine shared with other runs). The 120 gain runs, the 30 offset runs, the staircases and the
wake-up benches then put the CI run far past its 30 minute aim.

## Cause

The decks gave `.tran 0.1n`, which in ngspice also caps the internal time step at 0.1 ns, so the
flat parts of each phase were taken in steps far shorter than the error control asks for.

## Fix

The gain, offset, staircase, mismatch staircase and both wake-up benches cap the step at 0.5 ns.
The clock edges still force short steps, and every figure is read from a held sample between
edges. The settling bench keeps 0.05 ns, because it times the approach to 0.3 mV, and the power
bench keeps 0.1 ns, because it integrates the supply current over the edges.

| Run (extracted core, 2 seeds) | 0.1 ns | 0.5 ns |
|---|---|---|
| gain at ss_hot, run time | 180.5 s | 103.9 s |
| gain_error_pct, seeds 1 and 2 | -0.046629, 0.02122 | -0.046767, 0.021284 |
| held_low (V), seeds 1 and 2 | -0.010759, -0.00088 | -0.010759, -0.00088003 |
| first_ocm_mv, seeds 1 and 2 | 20.851, 32.013 | 20.335, 31.295 |

On the schematic at tt (`signoff sim signoff/wattsense.toml gain --corner tt --samples 2
--schematic`) the run time fell from 95 s to 60 s and gain_error_pct moved by 0.0004 at most.
The held samples agree to 0.1 uV, the gain error to 0.0005 %, and the first output common
mode, which is read in a moving transient, to 0.7 mV.

## Status

Applied. The other benches were not compared one by one.
