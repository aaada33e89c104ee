# Output reset at ss_cold

## Failure

The offset bench prints gm_ron, one side's input-pair gm times the resistance of the output
reset gates in phi1, which the design review bounds at 0.3 at every corner. With reset gates of
a 200 um NMOS and a 40 um PMOS per side, `signoff sim signoff/wattsense.toml offset --corner
ss_cold` (schematic, 30 seeds) read 0.28 to 0.70, and 0.42 without mismatch. The same gates
read 0.056 to 0.081 at tt, 0.107 to 0.162 at ss_hot and 0.029 to 0.038 at ff_cold.

## Cause

The gates clamp the outputs to vcm, half of the 1.08 V supply, where both halves of a
transmission gate have only 0.54 V of gate drive. At the slow, cold corner that is close to
threshold: the NMOS conducts 5.1 mS without mismatch (read with the bridge below in place), but the OTA's phi1 common-mode current,
which follows the sink-to-source mismatch, lifts vcm and the outputs by about 20 mV through the
reference's 1 kohm, and the worst seed's NMOS then conducted 3.0 mS. The comment beside the
NMOS had claimed 150 ohm at ss_cold.

## Fix

Offset and noise only see the differential resistance. An NMOS bridge of 150 um between the
outputs, closed with the clamps on p1d, appears twice in the differential half circuit, so it
adds as much differential conductance as 300 um more of clamp on each side for half the load on
each output and a quarter of the gate load on p1d. The offset bench counts it twice in gm_ron.
With it, ss_cold read 0.12 to 0.25 over the 30 seeds and 0.17 without mismatch, and the row
`reset_gm_ron` of the project's configuration now holds gm_ron at 0.3 or less for every seed at
every corner. The bridge's junction and overlap capacitance on each output moved the unity-gain
frequency of the differential loop at ss_hot from 38.0 to 32.2 MHz (pm_diff) and settling there
from 35.7 to 37.7 ns.

Widening the clamp NMOS to about 500 um per side would have met the bound too, but it adds
about twice the bridge's capacitance to each output, where settling at ss_hot has 4 ns left.

## Side effect on the offset figure

The kit draws mismatch per instance in netlist order, so the added device changes the draws of
every device after it. With the bridge in the sampler the 30 seeds at tt gave an offset of
-5.25 to +4.77 mV (mean -/+ 3 sigma, sigma 1.67 mV), against -3.51 to +3.64 mV (sigma 1.19 mV)
before. At ss_cold the bridge in the sampler gave -5.23 to +4.71 mV (sigma 1.66 mV). With the bridge
moved, for that run only, to the end of the top level, where it changes no other draw, the same
circuit at ss_cold gave -3.42 to +3.56 mV (sigma 1.16 mV), against -3.59 to +3.75 mV before the
bridge. The bridge itself therefore does not add offset: 30 seeds estimate sigma only to about
13 %, and these two draws of one circuit differ by 40 %. The bridge stays in the sampler, where
it belongs, and the offset row is judged on the draws that this gives, which leave 0.6 mV to the
limit at ff_cold. Runs: `signoff sim signoff/wattsense.toml offset --corner tt` and `--corner ss_cold` on the
project, and `--corner ss_cold` alone on the copy with the bridge moved.
