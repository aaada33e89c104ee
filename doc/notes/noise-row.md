# Input-referred noise at ss_hot and at the fast-hot crossing

## Failure

The first whole circuit read 179.7 uV at ss_hot against the specification's 170 uV
(`signoff sim signoff/wattsense.toml noise --corner ss_hot`, schematic), with 131.0 uV from the
phi1 charge and 122.9 uV from the amplify phase. At the fast-hot crossing (ff, 1.08 V, 105 C,
bcs passives, vcore 1.0 V, added as corner `ff_hot` to a copy of the configuration) the same
bench read 190.0 uV (141.4 and 126.9 uV). The target for the schematic is 163 uV at every corner
and at the crossing, which leaves room for the extracted core.

## Cause

The deck was run with ngspice outside signoff under the same corner settings, in a copy that
also writes the integrated noise of every device (the `noise2` plot). The component sums agree
with the deck's totals to 0.1 uV. Each figure below is input-referred, with both sides of a
device pair added in power. The first two columns are the first whole circuit, and the last is
attempt 4 below, for comparison.

| Phase | Source | ss_hot (uV) | ff_hot (uV) | ff_hot, attempt 4 (uV) |
|---|---|---|---|---|
| phi1 | summing-node switches xsp, xsn | 121.5 | 133.4 | 127.8 |
| phi1 | input gates and sense lines | 33.9 | 22.5 | 28.0 |
| phi1 | input pair, through the output clamp | 29.0 | 32.6 | 17.6 |
| amplify | input pair | 62.3 | 69.1 | 59.0 |
| amplify | PMOS sources xm7 | 50.8 | 55.9 | 34.6 |
| amplify | folding sinks xm3, xm4 | 49.3 | 54.1 | 37.9 |
| amplify | boost_n, through the folding nodes | 43.0 | 55.3 | 27.3 |
| amplify | adc_load track gates and bottom-plate switches | 56.2 | 36.7 | 38.7 |
| amplify | plate short xshp | 31.4 | 18.7 | 12.9 |

The phi1 term is the kT/C of the summing-node island. The switches carry it in the listing, and
its size is set by Cs + Cf + Cin. The bcs capacitors at the crossing make Cs 10 % smaller, which
raises the floor there to about 134 uV. The deck's constant for Cin (0.28 pF) was taken from the
gm/ID table. The pair's gate capacitance with overlaps, read from the phi1 operating point, was
222 fF at ss_hot and 232 fF at tt.

In the amplify phase the OTA's noise power falls with its load and rises with the folding
devices' gm against the pair's. At a fixed settling time it goes as the noise factor over gm
beta squared. The boost_n term enters as the booster's input noise driving the capacitance of
the folding node.

## Attempts

Attempts 1 to 3 were run at ss_hot and ff_hot with the deck given to ngspice directly, as above.
Attempts 4 and 5 are `signoff sim signoff/wattsense.toml noise --corner CORNER`, and ff_hot the same run
on the copy of the configuration that holds that corner. Figures are total (phi1, amplify) in
uV, schematic.

| Attempt | Change | ss_hot | ff_hot | Other runs |
|---|---|---|---|---|
| 1 | tail 400 uA, cascode branches 130 uA with the cascodes at half the replica density, sinks and sources scaled, plate short 4 times wider (64/8 um), 0.25 pF between the outputs | 167.7 (129.9, 106.1) | 175.4 (140.0, 105.6) | settling 37.9 ns at ss_hot |
| 2 | tail 500 uA, pair at l 0.18 um, cascode branches 140 uA, 0.5 pF between the outputs, output bridge 300 um | 163.5 (130.6, 98.3) | 170.4 (141.0, 95.7) | settling 35.8 ns at ss_hot, Cin constant still 0.28 pF |
| 3 | deck constant Cin = 0.2 pF from the circuit, boost_n pair and sinks doubled with 140 fF on its outputs, vcmi replica at the new pair length and density, CMFB part of the sinks 100 uA | 156.7 (123.7, 96.1) | 161.9 (133.2, 92.0) | cascode_current_82 19.8 uA at ff_cold, power 1.205 mW at tt |
| 4 | plate short 32/16 um, boost_n tail 36 uA, 0.47 pF between the outputs, folding-node and PMOS-source levels moved for headroom | 157.4 (123.7, 97.3) | 162.5 (133.2, 93.1) | tt 139.3, ff_cold 135.9, ss_cold 138.4 |
| 5 | output bridge 600 um for reset_gm_ron, 0.4 pF between the outputs to hold settling against the bridge's junction capacitance, taken back (below) | 157.2 (123.5, 97.2) | 162.2 (133.1, 92.7) | settling 35.2 ns at ss_hot, cascode_current 28.7 uA and cascode_current_82 22.8 uA at ff_cold |

Attempt 3 showed that the plate short's width sets most of the dip in the rising cascode current:
a short of 64/8 um left 19.8 uA in the 82 mV step at ff_cold, 32/16 um left 35.0 uA, and the
original 16/2 um 33.8 uA (`signoff sim` of settling_82 at ff_cold on copies of the netlists). The
edge charge of the wide PMOS short moves both summing nodes, and the pair then takes current from
both cascodes on top of the differential step. An NMOS at half the PMOS width cancels much of
it. Each 10 % of the differential load moved settling at ss_hot by about 1.2 ns.

Cin = 0.2 pF in benches/noise.sp is the pair's gate capacitance with overlaps, 175 fF a side at
tt in the phi1 operating point of the deck (`cgg + cgsol + cgdol` of xm1a to xm1d), plus the
20 fF of summing-node routing in the netlists.

With the bridge at 300 um, the offset bench at ss_cold gave gm Ron 0.434 on seed 9 and 4 of 30
seeds above 0.3 (`signoff sim signoff/wattsense.toml offset --corner ss_cold --samples 30`).
On that seed mismatch lifts the output common mode by 84 mV in phi1, and the NMOS reset gates
lose most of their overdrive. Seed 9 alone, rerun with ngspice on the same deck, gave 0.318 with
the PMOS reset gates at 120 um and the bridge at 400 um, 0.304 with 160 um and 400 um, and 0.272
with the bridge at 560 um. Attempt 5 (600 um) meets reset_gm_ron, at most 0.258 over the 30
seeds, but its channel charge, released on the fall of p1d about 1.8 ns before phi2, moves both
outputs together. At ff_cold the least rising cascode current then falls to 28.7 uA in the 75 mV
step and 22.8 uA in the 82 mV step (`signoff sim signoff/wattsense.toml settling settling_82
--corner ff_cold`), against 30 uA. Attempt 5 was therefore taken back, and the netlists hold
attempt 4.

## Fix

The OTA runs its tail at 500 uA and its cascode branches at 140 uA, and its pair is 4 x 29 um at
l 0.18 um, which gives more gm for a quarter less gate charge than 0.26 um. A cap_cmim of
0.47 pF between the outputs sets the noise bandwidth in the differential mode only. The output
bridge is 300 um, twice its first width. boost_n's pair carries 18 uA a side. The plate short is
32 um PMOS with 16 um NMOS. Supply power at tt is 1.195 mW (`signoff sim
signoff/wattsense.toml power --corner tt`).

## Status

The noise row meets the 163 uV target on the schematic at every corner and at the crossing
(`signoff sim signoff/wattsense.toml noise --corner CORNER`, and the copy for ff_hot).

| Corner | phi1 (uV) | amplify (uV) | total (uV) |
|---|---|---|---|
| tt | 113.3 | 81.1 | 139.3 |
| ss_hot | 123.7 | 97.3 | 157.4 |
| ff_cold | 112.7 | 76.0 | 135.9 |
| ss_cold | 106.2 | 88.6 | 138.4 |
| ff_hot | 133.2 | 93.1 | 162.5 |

The crossing keeps 0.5 uV of the 163 uV target. Its phi1 term is 128 uV of kT/C alone, set by
the bcs capacitors, and a further cut needs a smaller pair or larger sampling capacitors.

Settling reads 27.6, 35.1, 24.1 and 31.8 ns at tt, ss_hot, ff_cold and ss_cold (`signoff sim
signoff/wattsense.toml settling`). The least rising cascode current is 40.2 uA in the 75 mV step
and 33.6 uA in the 82 mV step, both at ff_cold.

The smaller pair area (20.9 um2 a side against 30.2) is offset by the lower gm of the sinks and
sources against the pair. The offset row reads -5.08 to +4.76 mV at tt, mean -/+ 3 sigma of 30
seeds (`signoff sim signoff/wattsense.toml offset --corner tt --samples 30`), against -5.25 to
+4.77 mV before, and gm Ron is at most 0.045 there.

Open: reset_gm_ron at ss_cold, 0.434 on seed 9 against 0.3. A wider bridge needs its channel
charge kept off the cascode currents before it can be used.
