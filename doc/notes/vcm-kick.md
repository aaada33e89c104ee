# Kick on the vcm pin

## Failure

The vcm bench (`benches/vcm.sp`) runs four cycles at zero input after a preset start and prints
`vcm_kick_mv`, the largest deviation of the vcm pin from its mean over the fourth cycle (300 to
400 ns). The row `vcm_kick` of `signoff/wattsense.toml` holds it to 20 mV at every corner, because
on a chip the pin is shared with the ADC and other blocks. On the circuit as it was, the bench read
403.5 mV at tt, 312.7 mV at ss_hot, 486.1 mV at ff_cold and 327.2 mV at ss_cold (`signoff sim
signoff/wattsense.toml vcm --corner CORNER --schematic`). At tt (run base below) the pin rose from
its mean of 0.606 V to 0.846 V at the rise of p1d, fell to 0.203 V at its fall, and fell to 0.526 V
at the fall of ck.

## How the cause was separated

The runs below use copies of the vcm bench's run deck at tt, given to ngspice with one thread under
the same corner settings, and are not committed. In every copy the vcm net is split by 0 V sources
into the sampler's NMOS reset gates, its PMOS reset gates, the cmfb and the adc_load, so that the
charge each one draws from the pin is read edge by edge. Runs nobridge, pmos200, dummy350, adcideal
and cap2p to cap20p each change one thing against the circuit as it was, and the others combine
changes. The last three columns give the extreme deviation from the mean near each edge in mV.

| Run | Change | vcm_kick_mv | p1d rise | p1d fall | ck fall |
|---|---|---|---|---|---|
| base | none | 403.6 | +240.4 | -403.6 | -80.8 |
| nobridge | bridge xrb removed | 412.9 | +302.3 | -412.9 | -77.9 |
| pmos200 | PMOS reset gates at 200 um | 132.1 | +75.2 | -132.1 | -59.3 |
| p200b300 | pmos200 and a 300 um PMOS bridge on p1db | 184.2 | +140.4 | -184.2 | -57.7 |
| dummy350 | NMOS dummies of 350 um on vcm, gate on p1db, drain and source shorted | 173.3 | -139.1 | +173.3 | -40.1 |
| adcideal | adc_load on its own ideal vcm source | 451.5 | +260.4 | -451.5 | -7.9 |
| cap2p | ideal 2 pF from vcm to ground | 111.6 | +111.6 | -72.2 | -18.1 |
| cap5p | ideal 5 pF | 63.7 | +63.7 | -31.9 | -11.6 |
| cap10p | ideal 10 pF | 36.0 | +36.0 | -15.9 | -9.2 |
| cap20p | ideal 20 pF | 17.3 | +17.3 | -7.9 | -7.8 |
| p200c6 | pmos200 with ideal 6 pF | 21.0 | +21.0 | -8.8 | -9.6 |
| p200b300c6 | p200b300 with ideal 6 pF | 12.5 | -6.9 | -12.5 | -7.4 |
| p300b450c6 | PMOS reset gates 300 um, bridge 450 um, ideal 6 pF | 13.4 | +13.4 | +11.1 | -10.2 |
| p300b450m260 | the same with the NMOS gate capacitor xdc in place of the ideal one | 13.3 | +13.3 | +11.0 | -10.1 |

The ideal capacitors and sources stand only in these copies.

## Cause

The output reset gates make the kick. At the rise of p1d the 2 x 200 um NMOS reset gates and the
300 um bridge draw their channel charge from the outputs and vcm, which are then one node, and the
80 um of PMOS reset gates on p1db take back little of it. At the fall of p1d the gates return the
charge, split between the outputs and vcm. The share on the vcm side was about 180 fC in run base,
and it dipped the pin by 0.4 V, since the pin has only the switches' junctions on it besides the
1 kohm reference.

- The bridge is not the main part, since the kick grew to 412.9 mV without it (run nobridge).
- A PMOS partner of equal width takes back the NMOS charge at both edges and on both sides, because
  it switches between the same nodes (run pmos200). What is left comes from the bridge and from the
  p1db edge, which is slower than p1d's.
- Dummies on vcm alone cannot match both edges (run dummy350). At the rise the whole charge passes
  through the joint node of outputs and vcm, but at the fall only the vcm side's share reaches the
  pin, so the dummies that cancel one edge double the other.
- The ADC load's bottom-plate switches (xbp, xbn) make the dip at the fall of ck (run adcideal).
  The cmfb's refresh switches moved less than 2 fC per edge.
- Decoupling alone needs about 20 pF (runs cap2p to cap20p).

The OTA's common-mode current, which the clamps return to vcm in phi1, was 7.7 uA at nominal tt, so
the pin sits 7 mV higher in phi1 than in phi2. It is not a kick and no decoupling removes it.

## Fix

The reset gates' charge is balanced, and vcm is decoupled inside the sampler.

- The PMOS reset gates xrpp and xrnp are 300 um (were 40 um), which balances most of the charge of
  the NMOS reset gates and part of the bridge's at the rise, and leaves a small PMOS excess on the
  vcm side at the fall.
- The bridge xrb is 450 um (was 300 um), for the output clamp's gm Ron (doc/notes/output-clamp.md).
  Its extra charge at the rise is the largest part that remains.
- xdc, an NMOS of 260/2 um with its gate on vcm and drain, source and body on vssa, decouples the
  pin. Its gate capacitance at each corner's vcm is 6.05 pF at tt, 5.59 pF at ss_hot, 6.45 pF at
  ff_cold and 5.69 pF at ss_cold (ngspice .ac of the device alone), on 520 um2 of gate, where a
  cap_cmim of the same value needs about 4000 um2. Its gate leakage is 30 nA at ff_cold.
- adc_load is unchanged. Its kick at the fall of ck is about 10 mV with the decoupling.

The p1db driver in clkgen was sized for 0.4 pF of PMOS gates and now carries 2 x 300 um of reset
gates besides the input gates. At tt the 10 to 90 % edge of p1db grew from 0.08 to 0.20 ns, and
0.29 ns at ss_hot, with its midpoint 0.045 ns (0.064 ns at ss_hot) after that of p1d. It is high
well before p2 rises. The PMOS gates and the wider bridge add about 0.2 pF of junction and overlap
capacitance to each output (0.5 fF per um of width for an off device at tt, from .ac), which costs
settling about 2.5 ns at ss_hot.

xdc is a new instance in the sampler, and the kit draws mismatch in netlist order, so every block
after the sampler has other draws under each seed than before. Per-seed figures of the mismatch
benches before and after the change are different draws.

## Attempts

| Attempt | Circuit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| 0 | as it was | 403.5 | 312.7 | 486.1 | 327.2 |
| 1 | PMOS reset gates 300 um, bridge 450 um, xdc 260/2 um | 13.3 | 13.0 | 14.6 | 12.8 |

Figures are `vcm_kick_mv` in mV from `signoff sim signoff/wattsense.toml vcm --corner CORNER
--schematic`.

Rows that the change can move, on the schematic, before and after:

| Row | Run | Before | After |
|---|---|---|---|
| settling | settling, ss_hot | 35.05 ns | 37.59 ns |
| cascode_current | cascode, tt | 46.7 uA | 50.4 uA |
| cascode_current | cascode, ff_cold | 41.6 uA | 45.2 uA |
| cascode_current | cascode, ff_hot | 59.1 uA | 65.8 uA |
| cascode_current_82 | cascode_82, ff_cold | 34.9 uA | 38.3 uA |
| step_error | cascode, tt | -0.020 % | -0.019 % |
| step_error | cascode, ff_cold | -0.014 % | -0.014 % |
| step_error | cascode, ff_hot | -0.079 % | -0.081 % |
| noise | noise, tt | 140.0 uV | 139.0 uV |
| noise | noise, ss_hot | 155.8 uV | 154.7 uV |
| noise_fast_hot | noise, ff_cold at 1.08 V and 105 C | 170.3 uV | 169.0 uV |
| offset | offset, tt, 6 seeds | -2.37 to +3.02 mV | -4.26 to +3.46 mV |
| offset | offset, tt, 30 seeds | not run | -3.99 to +3.33 mV |
| gain_error | gain, tt, 6 seeds | -0.111 to +0.067 % | -0.132 to +0.054 % |
| gain_error | gain, ff_cold, 6 seeds | -0.184 to +0.015 % | -0.184 to +0.019 % |
| reset_gm_ron | reset_clamp, ss_cold, 30 seeds | 0.096 to 0.521 | 0.075 to 0.215 |

The runs are `signoff sim signoff/wattsense.toml BENCH --corner CORNER --schematic` for settling,
noise, offset and gain, and `signoff sim signoff/operating.toml BENCH --corner CORNER --schematic`
for cascode, cascode_82 and reset_clamp, with `--samples N` for the seeds. The before figure of
noise_fast_hot comes from the same command on a copy of the project with the sampler as it was, run
after the others. The offset and gain ranges are mean -/+ 3 sigma, and their seeds are other draws
after the change. The amplify-phase term of the noise fell (vn_phi2_uv from 81.0 to 79.2 uV at tt
and from 97.2 to 95.6 uV at ss_hot), which fits the larger capacitance on the outputs. None of
these rows was run on the extracted core.

The bias block's cascode and vcmi replicas in netlist/bias.spice (xmn3, xmp3, xmp10) changed after
the runs above, except the noise_fast_hot pair, which was made with the new bias block. With it and
this change, the same commands gave a vcm_kick_mv of 13.4, 13.3, 15.3 and 12.9 mV at tt, ss_hot,
ff_cold and ss_cold, a settling time of 37.42 ns at ss_hot, and a least rising cascode current of
44.9 uA in the 75 mV step and 37.9 uA in the 82 mV step at ff_cold.

## The p1db edge

The balance rests on the timing of the p1db edge against p1d's. With the 600 um of PMOS reset
gates, the p1db driver of clkgen gives edges of 0.24 ns (fall) and 0.29 ns (rise) at ss_hot and
0.16 and 0.19 ns at tt, where p1d gives 0.18 and 0.15 ns at ss_hot. A p1db driver tapered like
p1d's (24 and 48 um output devices) brought its edges to 0.14 and 0.16 ns at ss_hot, but the vcm
bench then read 20.8, 17.1, 23.9 and 18.7 mV at tt, ss_hot, ff_cold and ss_cold (`signoff sim
signoff/wattsense.toml vcm --corner tt,ss_hot,ff_cold,ss_cold --schematic`), because the PMOS
gates' charge then lands ahead of the NMOS gates'. The driver was kept as it was, inside the
0.3 ns edge that the switch gates allow. The edges were read by a probe deck that is not
committed.

## Extracted

In the clean-clone CI run on commit e617e21, with the OTA core extracted, the vcm row read 13.4,
13.0, 14.8 and 12.7 mV at tt, ss_hot, ff_cold and ss_cold, settling 38.1 ns at ss_hot, and
reset_gm_ron (schematic) at most 0.221, at ss_cold.

## Status

Met on the schematic and on the extracted core at the four corners. The bench runs without mismatch. Under mismatch the OTA's
common-mode current in phi1 is larger (36 uA at ss_cold on seed 13 of the output clamp bench before
the change, 3.3 cycles after a preset start), and it lifts the pin by that current times the 1 kohm
for the whole of phi1. That level follows the common-mode loop's settling
(doc/notes/output-cm-under-mismatch.md), not a charge, and decoupling cannot hold it.
