Crossings
=========

The four corners of the specification take each range at one end together with the others.
Before the corners count as closed, each block's shortest bench was run once, outside CI, at the
crossings that the ranges allow. The crossings are corners of ``sweeps/crossings.toml``, which
includes the models configuration. ``make crossings`` runs them all on the extracted core (its
fingers merged) with every other block as its schematic; the first two passes below ran with
``--schematic``, before the merged netlist made the extracted core as quick to simulate.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 14 10

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
     - vcore
   * - x_ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
     - 1.0 V
   * - x_ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
     - 0.7 V
   * - x_ss_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
     - 0.7 V
   * - x_ff_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs
     - 1.0 V
   * - x_sf
     - sf
     - 1.2 V
     - 27 C
     - typical
     - 0.85 V
   * - x_fs
     - fs
     - 1.2 V
     - 27 C
     - typical
     - 0.85 V

The shortest bench of a block is ota_ac for the OTA, pm_boost_n and pm_boost_p for the boosters,
pm_cm for the CMFB, startup for the bias and its start-up circuit, and settling for the
sampler, the clock generator and the ADC load, which it drives through a full-scale step each
way.

First pass
----------

Run on commit 93cbcf5, the first whole circuit with the drawn core's netlists, as ``signoff sim
sweeps/crossings.toml pm_cm settling startup --corner ... --schematic``. Every block worked at
every crossing, and every row that these benches judge was met.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 26 12

   * - Crossing
     - pm_cm (deg)
     - startup (cycles)
     - settling: steps (mV)
     - settling (ns)
   * - x_ff_hot_low
     - 100.2
     - 4
     - +299.75, -298.02
     - 32.5
   * - x_ss_cold_high
     - 98.0
     - 8
     - +299.91, -299.69
     - 30.2
   * - x_ss_bcs
     - 102.3
     - 7
     - +299.57, -297.14
     - 34.2
   * - x_ff_wcs
     - 98.4
     - 7
     - +299.95, -299.70
     - 27.8
   * - x_sf
     - 98.1
     - 6
     - +299.44, -279.30
     - 28.7
   * - x_fs
     - 98.1
     - 5
     - +299.92, -299.95
     - 28.8

At x_sf the falling step settled at -279.3 mV against -300 mV. vcmi sits near 0.65 V there, so
the slow NMOS summing-node switch, with 0.55 V of gate drive, no longer resets the island in
phi1, and part of the previous step is left on it. The switch gained a 1 um PMOS partner on
p1eb; a copy of the same run with it gave -298.5 mV. The case is kept as the corner sf of
``signoff/operating.toml``, whose row step_error holds each settled step within 0.5 % of
4 x 75 mV (-0.047 % at sf in the CI run of 2026-12-25). The tracking bias later lowered vcmi at
sf to 0.55 V, where the NMOS switch resets the island alone, and the partner was removed again
for its noise (noise pass below).

The configuration holds noise at the fast-hot crossing (row noise_fast_hot) and with the same
devices at 1.32 V (row noise_fast_hot_high). The saturation margin of the fast-hot crossing is the
corner ff_hot of ``signoff/operating.toml``.

Second pass
-----------

Run on commit e80c6f0, the lower-noise OTA with the summing-node switch fix, as ``signoff sim
sweeps/crossings.toml ota_ac pm_boost_n pm_boost_p pm_cm --corner ... --schematic``. Every block
worked at every crossing and every row that these benches judge was met. The settling and
startup benches were not run again on this circuit at the crossings in this pass; the third pass ran them.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14

   * - Crossing
     - dc_gain (dB)
     - pm_cm (deg)
     - pm_boost_n (deg)
     - pm_boost_p (deg)
   * - x_ff_hot_low
     - 85.5
     - 104.9
     - 76.0
     - 74.1
   * - x_ss_cold_high
     - 97.7
     - 102.5
     - 75.5
     - 69.2
   * - x_ss_bcs
     - 84.9
     - 105.5
     - 75.9
     - 73.6
   * - x_ff_wcs
     - 96.0
     - 103.2
     - 75.6
     - 71.1
   * - x_sf
     - 94.3
     - 102.9
     - 75.4
     - 71.6
   * - x_fs
     - 94.1
     - 102.9
     - 75.7
     - 71.7

Third pass
----------

Run on commit e06e255, the final circuit with the drawn core extracted and its fingers merged
(``make extracted``), as ``signoff sim sweeps/crossings.toml settling startup --corner ...``
without ``--schematic``, so the OTA core is the extracted one and every other block its
schematic. It repeats the two benches that the second pass left out. Every block worked at
every crossing and every row that these benches judge was met: settling at most 31.8 ns against
40 ns, wake-up at most 11 cycles against 20, and each settled step within 0.28 % of
4 x 75 mV (the step_error row of ``signoff/operating.toml`` allows 0.5 %). The 20 ns stretch
row of settling, which gates nothing, is missed there as at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 28 14 14 14

   * - Crossing
     - settling: zero, rising, falling (mV)
     - settling (ns)
     - step error (%)
     - startup (cycles)
   * - x_ff_hot_low
     - -0.38, +299.18, -300.00
     - 28.0
     - -0.273
     - 4
   * - x_ss_cold_high
     - -0.21, +299.63, -300.27
     - 28.6
     - -0.123
     - 11
   * - x_ss_bcs
     - -0.12, +299.52, -300.06
     - 31.8
     - -0.159
     - 5
   * - x_ff_wcs
     - -0.41, +299.45, -300.43
     - 28.0
     - -0.182
     - 11
   * - x_sf
     - -0.31, +299.51, -300.22
     - 28.5
     - -0.163
     - 9
   * - x_fs
     - -0.27, +299.55, -300.29
     - 28.5
     - -0.150
     - 9

In this pass the fall at x_sf settled to -300.22 mV (-279.30 mV in the first pass, before the
summing-node switch had its PMOS partner).

Noise pass
----------

Run on commit 895c5c6, whose summing-node switches are NMOS alone, as ``signoff sim
sweeps/crossings.toml noise --corner ... --at vdd=1.08,1.2,1.32 --at temp=105``, with the seven
drawn cells extracted. The noise of the clocked circuit is an estimate from .noise (kT/C of the
island in phi1 and the amplify phase at the ADC capacitors). Each combination of transistors and
passives ran at 105 C and three supplies, with vcore at 0.7 V for ss transistors, 1.0 V for ff
and 0.85 V otherwise. Figures in uV, input-referred, against the specification's 170 uV.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14

   * - Transistors, passives
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - ss, bcs
     - 167.90
     - 163.66
     - 160.39
   * - ff, bcs
     - 161.32
     - 159.76
     - 158.85
   * - sf, typical
     - 156.22
     - 152.89
     - 150.86
   * - tt, typical
     - 155.15
     - 152.39
     - 150.63
   * - fs, typical
     - 154.39
     - 152.15
     - 150.62
   * - ss, wcs
     - 153.60
     - 149.39
     - 146.06
   * - ff, wcs
     - 146.32
     - 144.66
     - 143.66

The noisiest case found is ss transistors with bcs passives at 1.08 V and 105 C, 167.90 uV
(phi1 135.19 uV, amplify phase 99.57 uV), 1.2 % under the limit. The small bcs capacitors raise
the phi1 term and the slow, hot OTA the amplify term. No row of ``signoff/wattsense.toml``
holds it, because a corner with ss transistors and bcs passives would run every row of the
configuration there. With the PMOS partners of the summing-node switches, fast transistors at
1.2 and 1.32 V read 170.95 and 175.15 uV (doc/notes/noise-top-of-the-supply.md).

Without the partner the settling bench at x_sf on commit e9e8744 (``signoff sim
sweeps/crossings.toml settling --corner x_sf``) settles the falling step to -299.46 mV and the
rising one to +299.61 mV, within 31.3 ns, so the NMOS switch alone resets the island there.
