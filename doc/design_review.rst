Design review
=============

The plan of wattsense was reviewed before design work, with concrete cases worked through it
on paper. A second reading of the plan and the specification added three cases (S1 to S3).
Each finding below carries the test or run that covers it. The figures of this first table
are from the schematic of the first whole circuit and name their run as the configuration's
bench and corner, for example ``signoff sim signoff/wattsense.toml gain --corner tt``; the
rows that ``signoff run`` judges gave the same figures in the CI run of that circuit. Rows
whose result reads "not yet" wait for a part that is not built, and stand on the pending list
(``signoff/pending``). The two later tables hold the review of the first whole circuit and of
the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - A top-plate transmission gate onto the 0.5 pF ADC capacitors injects charge that grows
       with the signal (0.4 to 0.75 % of gain), and tracking and reset ended on one edge.
     - gain_error, main rows
     - adc_load is bottom-plate sampled. The bottom plates open on the fall of ck, the track
       gates open at the start of rst and the reset switches close 0.5 ns later (changed from
       the plan, see the note on track gate charge). The sample is read 1.5 ns after the fall
       of phi2.
     - The gain bench prints adc_slope_diff_pct, the held sample's slope against the output
       tracked 0.2 ns before phi2 falls. Over the 30 seeds it reads -0.020 to -0.009 % at
       tt, 0.003 to 0.013 % at ss_hot, -0.084 to -0.069 % at ff_cold and 0.012 to 0.037 % at
       ss_cold. The first design read 1.04 % at tt.
   * - R2
     - Sinks and sources at gm/ID 8 leave no headroom at ss_cold and ss_hot, and the DC gain
       falls to 70 to 72 dB.
     - dc_gain
     - Sinks and sources at gm/ID 12 to 14 with area for matching, cascodes near 20, the
       folding node at 0.19 to 0.20 V from a resistor replica.
     - ota_ac prints the gain at the balanced point and at both ends of the swing and
       headroom_mv, the least Vds - Vdsat (PSP vdss) of every output-branch and booster
       device. ss_cold: 92.3 dB, 37.1 mV (boost_p cascode). ss_hot: 82.9 dB and -2.8 mV,
       because the folding sinks and their ctl part sit 3 mV inside triode, short of the
       30 mV asked. The margin is now the bench headroom of ``signoff/operating.toml`` (see V2).
   * - R3
     - The kit's threshold sigma is per device, each instance draws its own length, and the
       output clamp adds gm Ron Vos, so the 3 sigma offset came to 5.8 to 6.5 mV.
     - offset
     - Input pair of 8 instances of 7.5 um2 (4 per side, common-centroid order), sinks of
       126 um2 plus a 47 um2 ctl part, sources of 50 um2.
     - offset, 30 seeds, mean - 3 sigma and mean + 3 sigma: -5.25 and +4.77 mV at tt,
       -5.21 and +4.73 at ss_hot, -5.40 and +4.91 at ff_cold, -5.23 and +4.71 at ss_cold.
       With the pair drawn as one instance per side (a copy of the project, offset at tt):
       -4.74 and +4.67 mV. The kit draws mismatch per instance in netlist order, so a
       change of instances redraws every later device, and two draws of 30 seeds of the
       same circuit differed by 40 % in sigma (see the note on the output reset). 30 seeds
       cannot separate the two layouts of the pair; the four-instance pair stays for its
       common-centroid order.
   * - R4
     - The OTA drives its offset and noise current into the output reset gate while it is
       clamped. At gm Ron of 1 the noise total reaches 173 uV.
     - noise, offset
     - Reset gate of a 200 um NMOS and a 40 um PMOS per side, and a 150 um NMOS bridge
       between the outputs, which counts twice in the differential half circuit. The bridge
       was added when ss_cold read gm Ron up to 0.70 (see the note on the output reset).
     - The offset bench prints gm_ron, held at 0.3 or less for every seed at every corner by
       the row reset_gm_ron: 0.024 to 0.032 at tt, 0.046 to 0.064 at ss_hot, 0.012 to 0.016
       at ff_cold and 0.119 to 0.251 at ss_cold. The phi1 noise deck has the biased and
       clamped OTA. With the larger pair of V1 the row reads 0.52 at ss_cold on one seed (3 of
       30 above 0.3) and is open; it was then judged by the bench reset_clamp of
       ``signoff/operating.toml``, and is now read in the gain bench of
       ``signoff/wattsense.toml``.
   * - R5
     - A feedback element from output to input in an AC bench forces the input common mode,
       and the summing nodes and ctl float in the amplify configuration.
     - dc_gain, phase margins
     - The amplify-phase benches first run their own circuit clocked for three cycles from a
       preset start, then hold its phases and tie the summing nodes through 100 Mohm to the
       level that they reached at the end of phi2, and ctl to its charge-balance value through
       10 Mohm. The ties are open while the circuit runs clocked. Each bench compares its
       operating point with the clocked run and prints no figure beyond 20 mV.
     - Every AC and noise bench at every corner. The largest difference was 11.6 mV, at
       ss_hot. Before the tie was moved off vcmi, the summing nodes sat 36 mV below the
       transient at tt.
   * - R6
     - Powered down, vbn is 0, so the CMFB wakes railed and needs about 27 cycles.
     - startup
     - cmfb has preset, which ties ctl to vbn in phi1, and Cr = Cc = 50 fF.
     - startup: 5 cycles at tt, 7 at ss_hot, 4 at ff_cold and 8 at ss_cold. Every transient
       bench prints first_ocm_mv. Under mismatch the gain bench's first sample sat -79 to
       +71 mV from vcm over the four corners, which stays open (output_cm_mismatch).
   * - R7
     - A full-scale step asks 49 to 56 uA of a 60 uA cascode branch, which nearly turns off.
     - settling
     - 100 uA cascode branches.
     - settling and settling_82 print the least cascode current through the step. At 75 mV:
       42.8 uA at tt and 38.4 uA at ff_cold. At 82 mV: 39.0 uA at tt and 34.4 uA at
       ff_cold. Both are held at 30 uA or more at every corner by the rows cascode_current
       and cascode_current_82, now of ``signoff/operating.toml`` (benches cascode and
       cascode_82): 41.6 and 35.0 uA at ff_cold with 140 uA branches.
   * - N1
     - The plate short adds about 36 uV of noise and wcs capacitors slow settling at ss_hot.
     - margin
     - Both are carried in the budget.
     - noise and settling at ss_hot: 179.7 uV (above 170 uV, open) and 37.7 ns.
   * - N2
     - In the non-overlap windows the OTA sees a feedback factor near 0.5 with 36 to 46
       degrees of margin.
     - none
     - No change, because the ringing decays within a few ns and charge is conserved.
     - Covered by the staircase and settling benches, which include the windows.
   * - N3
     - CI time, estimated at 19 minutes on 8 cores.
     - CI time
     - The gain bench is short (four cycles).
     - The CI time is recorded in the README: 2751 s on a clean clone on 8 cores in the run
       on dc02266, and 1516 s in the run on b5c5115, under the aim, after the changes of
       doc/notes/ci-time.md.
   * - S1
     - If the bias or the OTA never wakes, every sample is the same wrong value, so a wake-up
       judged against the run's final value reads 0 cycles.
     - startup
     - Each sample is judged against 4 times the applied input, within 1.8 mV, with the
       output common mode within 20 mV of vcm.
     - The case occurred: the first bias had a zero-current state, and the startup bench
       reported no wake-up instead of a count (see the note on bias start-up). A synthetic
       case of a run that never wakes must fail (tests/cases/startup_never).
   * - S2
     - The DVFS ramp only ever ran on two identical halves, so a zero taken at one end of
       the vcore range and a conversion at the other end were never checked under mismatch.
     - main function
     - A staircase under mismatch takes its zero at one end of the range and ramps at
       50 mV/us to the other end, judged as the main staircase.
     - Row main_mismatch, 3 seeds at every corner, worst cycle error 0.117 % FS at tt,
       0.099 at ss_hot, 0.158 at ff_cold and 0.103 at ss_cold, against 0.6 % FS.
   * - S3
     - Nothing ties ctrl's zero and valid to the ADC sample they describe.
     - calibration
     - ctrl registers valid and its calibration flag on the fall of phi1 that samples the
       input, and holds them to the next one, so they cover the ADC sample at the fall of
       phi2 between. The zero-input mode came later: ctrl registers zero from cal and
       cal_flag from the registered zero (W1 below).
     - The logic testbench checks both flags at every fall of phi1, that they change on no
       other edge, and both calibration transitions with cal moved in phi1 and in phi2.

First whole circuit
-------------------

The first whole circuit was read again from its netlists and a clean-clone CI run, with the
settling waveforms and the gain bench's seeds, and the fast-hot crossing was run once outside
CI. Schematic figures name their ``signoff sim`` run, and figures of the drawn core come from the
clean-clone CI run of 2026-12-25 on commit 3a77a85 (configured netlists, the OTA core
extracted with its fingers merged into one device each; against the CI run on 199a9ba, with
Magic's netlist, no row without mismatch moved by more than 0.4 % of its figure (main_corners
0.1562 against 0.1556 % FS), and the mismatch rows drew new values).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - V1
     - Noise 179.7 uV at ss_hot and 190.0 uV at the fast-hot crossing (ff, bcs, 1.08 V,
       105 C), against 170 uV. The folding sinks carried more gm than the input pair.
     - noise
     - Tail 500 uA with the pair at l 0.18 um, cascode branches 140 uA, 0.47 pF between the
       outputs, a wider plate short, boost_n's pair doubled, and the deck's Cin taken from the
       circuit (0.2 pF). Five attempts are in the note on the noise row.
     - noise on the schematic: 139.3 uV at tt, 157.4 at ss_hot, 135.9 at ff_cold, 138.4 at
       ss_cold and 162.5 at the crossing. The crossing is the row noise_fast_hot of the
       configuration (ff_cold's devices and passives at 1.08 V and 105 C). Extracted, in the CI run:
       139.9 uV at tt, 157.0 at ss_hot, 145.1 at ff_cold, 137.9 at ss_cold and 168.3 at the
       crossing, where the bcs capacitors raise the summing-node floor (phi1 term 141.3 uV).
   * - V2
     - Saturation margin 25.0 mV at tt, 25.3 at ff_cold, -2.8 at ss_hot and -22.0 at the
       crossing, against 30 mV.
     - dc_gain margin
     - Cascodes at half the bias replica's density, the vcmi replica at the pair's new length,
       the folding-node and source-node resistors retuned. Four attempts are in the note on the
       output-branch margin. A 30 mV margin at both hot corners needs bias levels that track
       the saturation voltage, which is not built.
     - Row headroom of the schematic configuration ``signoff/operating.toml`` at its six
       corners: 54.0 mV at tt, 9.8 at ss_hot, 48.3 at ff_cold, 30.3 at ss_cold, 12.8 at ff_hot
       and 55.0 at sf. Open, on the pending list. dc_gain stays 85.5 dB or more on the
       schematic at every corner and at the crossing.
   * - V3
     - The output common mode of the first samples under mismatch starts up to 79 mV from vcm
       and recovers by a quarter a cycle. Wake-up under mismatch was not shown.
     - swing in the first cycles
     - Runs separated three terms (the note on the output common mode under mismatch): the
       gate charge of the CMFB part of the sinks on ctl (1.1 pF then) against 0.2 pF of Cc and
       Cr, a refresh taken from vcm while the clamps lift it by 20 mV, and the slow recovery
       that the gate charge causes. A held vcm level with Cr three times Cc was tried and taken
       back, because one seed at ff_cold then settled 27 mV below vcm. The first-sample term
       needs a change in the OTA's CMFB part, which is not made.
     - Row startup_mismatch, 3 seeds at every corner from 5 powered-down cycles, each sample
       within 1.8 mV of the run's settled sample (which must lie within 24 mV of 4 x input and
       hold still over the last five cycles) and the output common mode within 20 mV of vcm,
       at most 20 cycles: 10 to 13 cycles at tt, 9 to 12 at ss_hot, 8 to 14 at ff_cold and 11 to
       13 at ss_cold in the CI run (extracted core). The first-sample figure stays open
       (output_cm_mismatch on the pending list).
   * - V4
     - Settling 37.7 ns at ss_hot leaves little for extraction.
     - settling
     - More input-pair gm with the differential load sized against it.
     - settling on the schematic: 27.6 ns at tt, 35.1 at ss_hot, 24.1 at ff_cold and 31.8 at
       ss_cold. Extracted: 28.5 ns at tt, 35.8 at ss_hot, 25.1 at ff_cold and 32.0 at
       ss_cold.
   * - V5
     - The boost window (closed loop below each boost loop, each boost loop below the main
       non-dominant pole) was not printed.
     - hides a doublet
     - The bench boost_window breaks the differential loop and both boosters' differential
       loops in one deck and takes the non-dominant pole where the differential loop's phase
       reaches -135 degrees above its unity-gain frequency.
     - Rows boost_window_low and boost_window_high, at least 1 at every corner. Before the
       changes, at tt: closed loop 39.6 MHz, boosters 169 and 181 MHz, pole 2346 MHz (ratios
       4.27 and 13.0). Extracted, in the CI run: window_low 2.37 at tt and 2.29 at worst (ff_cold), window_high
       24.6 at tt and 19.2 at worst (ss_cold).
   * - V6
     - At the sf crossing (1.2 V, 27 C) the settling bench's falling step settled at
       -279.3 mV against -300 mV, because vcmi sits near 0.65 V and the slow NMOS summing-node
       switch no longer reset the island in phi1.
     - main function at sf
     - Each summing-node switch had a 1 um PMOS partner on p1eb (-298.5 mV in a scratch copy of
       the sf run). Once the tracking bias held vcmi at sf at 0.55 V, the partner was removed
       for its noise (Y1), and the NMOS switch resets the island alone.
     - Row step_error of the schematic configuration (each settled step within 0.5 % of
       4 x 75 mV) at its six corners, sf among them: -0.020 % at tt, -0.050 at ss_hot, -0.014
       at ff_cold, -0.070 at ss_cold, -0.079 at ff_hot and -0.047 at sf. CI, without the partner:
       -0.179 % at sf and -0.234 % at worst (ff_hot).

Changed plan
------------

The changes above were reviewed as the plan was: a reviewer with only the specification and
the changed plan worked cases through it by hand and reported what it could show.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - C1
     - The larger pair takes more of the 140 uA cascode branch in a full-scale step, by hand
       27 uA left at 75 mV and 18 uA at 82 mV at ff_cold.
     - cascode_current rows
     - None, because the simulated currents stay above 30 uA. The hand estimate was not
       traced further.
     - Rows cascode_current and cascode_current_82 of ``signoff/operating.toml``: least
       41.6 uA and 35.0 uA, both at ff_cold.
   * - C2
     - The CMFB part of the sinks grew by two thirds, so its gate charge on ctl (about 1.8 pF
       by area) moves the first samples after a preset start further from vcm.
     - swing in the first cycles
     - Open with output_cm_mismatch. The levers are a shorter CMFB part of the sinks at the
       same current, or a preset level that follows the sinks.
     - startup_mismatch holds the wake-up. The first sample's common mode is printed by the
       gain bench (first_ocm_mv) and stays on the pending list.
   * - C3
     - Only two of the four planted faults exist, and the booster fault moves no figure of the
       model.
     - faults
     - The model fault and the logic fault came with the model and ctrl (L1).
     - Five faults run in CI. In the run on dc02266: the ota without its differential load
       capacitor caught by noise_fast_hot (175.8 uV), the ota without a tie row by rule_lu_b
       (29.6 um), the PMOS cascodes without their boost by dc_gain (66.6 to 71.1 dB), and valid
       one cycle early by logic_errors (7 failed checks). boost_n without its load capacitors
       is still not caught (59.3 to 63.5 deg in pm_boost_n) and stands on the pending list as
       a listed miss.
   * - C4
     - Judged against the run's last sample, a slow tail (20 mV with a 10-cycle time constant)
       reads as woken before it is.
     - startup_mismatch
     - The last five samples must agree within 0.18 mV, or the run has no final value and
       fails.
     - tests/cases/startup_slow_tail must fail and startup_fast_tail reads 8 cycles.

Control logic and model
-----------------------

The sequencer ctrl, the real-number model, the logic testbench and two more planted faults
changed the plan, and were reviewed the same way: a reviewer with only the specification and
the changed plan worked cases through it, in part with Icarus runs of the given RTL and a
small-signal solve of the boosted cascode, and reported what it could show. Figures of the
extracted core name their ``signoff sim`` run, or the CI run when they come from it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - L1
     - The planted circuit fault first chosen, boost_p's input pair swapped, turns its loop
       into positive feedback. The circuit latches in the transient, so dc_gain gives no
       figure at all (the AC benches refuse an operating point more than 20 mV from the
       transient) instead of a low one, and the model's A0 is never produced.
     - faults
     - Replaced by a slip that keeps the operating point: the ota's PMOS cascode gates wired
       to vbpc, boost_p's common-mode reference, instead of to boost_p's outputs
       (tests/faults/pmos_cascodes_unboosted.patch). The pair swap was tried once on a copy
       and kept out.
     - ``signoff sim signoff/wattsense.toml ota_ac --corner tt`` on a patched copy: dc_gain
       70.4 dB against 75 dB (94.1 dB without the slip). The model bench on the same copy read
       A0 70.9 dB (94.2 dB without the slip) and still agreed with the transistors (-0.179 %
       against -0.212 %). The fault runs in CI against dc_gain.
   * - L2
     - model_agreement compares only the slope of two levels after 47 ns, where the output has
       settled to 1e-5, so a wrong loop bandwidth, slew rate or summing-node capacitance
       passes the row.
     - model
     - The model bench also compares a full-scale step 10 ns into phi2 with the same step on
       the transistors (settling deck), as the time by which the model runs ahead. The model
       starts the step after the clock delay from phi2 to the sampler's p2 switches, because
       without it ss_cold read 2.09 ns (see the note on model agreement).
     - Row model_settling, at most 2 ns either way at every corner, in the CI run on dc02266:
       0.27 ns at tt, 0.71 at ss_hot, 0.05 at ff_cold and 1.71 at ss_cold.
       A factor of 2 on the bandwidth moves it by about 5 ns. Unit tests hold the extraction
       to single-pole steps in both orders.
   * - L3
     - A single A0 taken at the balanced point misses the gain loss at the ends of the swing,
       which a 75 mV sample reaches: by hand up to 0.085 pp of the 0.1 pp row.
     - model_agreement margin
     - A0 is the mean of the inverse gains at 0 and 300 mV apart, the span of the gain
       stimulus.
     - Row model_agreement at every corner, in the CI run on dc02266: +0.035 pp at tt,
       +0.051 at ss_hot, +0.038 at ff_cold and +0.067 at ss_cold.
   * - L4
     - Nothing ties valid to the wake-up that the transistors need: the logic testbench checks
       ctrl against counts, and the model's wake window is a parameter.
     - ctrl function
     - The startup testbench runs ctrl's routed gates on the transistor circuit and prints the
       first cycle flagged valid less the wake-up cycles.
     - Row startup_valid at every corner (at least 0 cycles). In the CI run on dc02266 valid
       came 9 cycles after the wake-up at tt, 9 at ss_hot, 11 at ff_cold and 7 at ss_cold.
   * - L5
     - With cal high from enable, cal_flag marked the wake-up samples, which lie more than
       1.8 mV from their final value, so a zero-current reading taken right after enable
       would be spoilt.
     - calibration
     - cal_flag is now set only for valid samples (cal and awake).
     - The logic testbench checks that every flagged sample is valid, with cal held from
       power-down into the wake-up (no sample flagged).
   * - L6
     - In RTL an unknown en after reset reads as high, so the RTL reset test cannot show an
       unknown output that the gates would give.
     - logic_reset
     - The reset test also runs on ctrl's routed gate netlist with the kit's standard-cell
       Verilog.
     - Row logic_reset counts the unknown outputs of both runs: 0 in the CI run on dc02266.
   * - L7
     - The model's offset is Vos / beta alone, while in phi1 the clamped OTA also stores
       gm Ron Vos on the output plate, about 5 % more output offset at gm Ron = 0.3.
     - offset records
     - VOS_V is read from the whole circuit's zero-input sample, so the stored term is in it.
       No change to the equation.
     - Model bench figure vos_mv at each corner.

Landed design
-------------

The landed design, with every locked row met on the extracted core, was read again with its
CI run, and seven cases were found (X1 to X7). The changes that they brought (summing-node
switch pins, output reset and vcm decoupling in the sampler, a bias whose levels track
saturation, the noise bench's charge integrators, wake-up benches
that start from the powered-down operating point, the input pair apart in the merged netlists
and the three configurations run side by side) were then reviewed as the plan was: a reviewer
with only the specification and a description of the changes worked cases through them by hand
and reported seven (F1 to F7). Figures name their ``signoff sim`` run, schematic or extracted,
and those given as CI come from the clean-clone CI run of 2026-12-26 on commit e617e21 (the OTA
core extracted with its input pair apart, ctrl as its routed gates, every other block its
schematic; ``signoff/operating.toml`` on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - X1
     - The noise bench formed the island charge with Cs, Cf and Cin typed, so it could not see
       capacitance that a drawing adds to the summing nodes, nor Cs at the capacitor corners,
       and it referred the amplify phase by a typed gain of 4. Read from the circuit, the
       fast-hot crossing kept under 1 uV of its 170 uV.
     - noise_fast_hot, and the noise rows once the sampler is drawn
     - Each side's summing-node switches return to a pin of their own (vcmip, vcmin). The
       bench integrates each pin's current on a noiseless bench capacitor and refers the phi1
       term by the ratio of the integrators to the plates in an AC run, and the amplify phase
       by the closed-loop gain that an AC run measures. Two attempts at 165 uV at the crossing
       (a larger differential load, a doubled boost_n) gained 0.9 uV each and were not kept
       (the note on noise read from the circuit).
     - Before the other changes, extracted: cs_pf 1.0065 at tt, 1.1067 at ss_hot and 0.907 at
       the crossing, gain_phi2 3.998 to 3.999, noise 139.0 uV at tt, 155.0 at ss_hot, 146.4 at
       ff_cold and 169.8 at the crossing. tests/test_noise_integrator.py holds the integrator to
       sqrt(kT C) on an RC of 1 and 2 pF. CI, with every change of this table: 138.1 uV at tt,
       154.1 at ss_hot, 145.1 at ff_cold, 135.2 at ss_cold and 167.0 at the crossing (phi1 141.2,
       phi2 89.2), cs_pf 0.907 to 1.107.
   * - X2
     - The vcm pin, fed through 1 kohm, swung by 0.31 to 0.49 V at the edges of p1d and lay more
       than 20 mV from its median for about 11 ns of every cycle.
     - a reference shared on the chip
     - The NMOS reset gates' channel charge made the kick. PMOS reset gates of 300 um take it
       back, and an NMOS gate capacitor of about 6 pF on vcm in the sampler holds the rest
       (the note on the kick on the vcm pin, with the runs that separated the ADC load's
       bottom-plate switches and the cmfb). A faster p1db driver brought the kick back to
       24 mV and was not kept.
     - New row vcm_kick of signoff/wattsense.toml, at most 20 mV at every corner. Schematic:
       13.4, 13.3, 15.3 and 12.9 mV at tt, ss_hot, ff_cold and ss_cold (403.5 mV at tt before).
       CI: 13.4 mV at tt, 13.0 at ss_hot, 14.8 at ff_cold and 12.7 at ss_cold.
   * - X3
     - The folding node and the PMOS source node were set by IR drops in rppd, which do not
       follow the devices' saturation voltage over temperature. Headroom read 9.8 mV at ss_hot
       and 12.8 mV at ff_hot against 30 mV.
     - dc_gain margin at the hot corners
     - vbnc, vbpc and vcmi now come from replicas over devices of the sinks' and sources' own
       length in triode, with short resistors in series (the note on the output-branch
       margin, attempts 5 and 6). The drawn ota leaves 39 mV for the sink and the NMOS
       cascode together at the low output end at both hot corners, so about 19.5 mV each is
       the most that any bias can give.
     - Row headroom of ``signoff/operating.toml`` at its six corners, CI: 37.4 mV at tt, 19.3
       at ss_hot, 41.5 at ff_cold, 33.2 at ss_cold, 19.2 at ff_hot and 35.5 at sf (9.8 and
       12.8 mV at the hot corners before). Open on the pending list. dc_gain extracted 86.6 dB at worst.
   * - X4
     - Under mismatch the first sample after a preset start lay -144 to +90 mV from vcm, and
       at tt the zero sample drifted with the common mode over five cycles.
     - swing and main_tt margin in the first cycles
     - A run with the bias block's mismatch switched off (the kit's mm_ok) narrowed the first
       sample at ff_cold from a sigma of 44.4 to 7.2 mV, so d comes from the replicas, mostly
       xmn6 and xmp1 of the vbp branch. That branch at 40 uA narrowed the first sample 2.4
       times, but the whole circuit's operating point then failed at several corners and seeds
       of a CI run, so it was taken back. A continuous-time common-mode amplifier during preset
       was weighed and not built (the note on the output common mode under mismatch).
     - Gain bench, 12 seeds, schematic: with the 40 uA branch, first sample at ff_cold -60.0
       to +9.9 mV (sigma 18.4, against 45.0 at 10 uA). Open on the pending list
       (output_cm_mismatch). CI, 30 seeds at the four corners with the 10 uA branch: -100.8 to
       +55.7 mV (-144 to +90 mV with the earlier bias).
   * - X5
     - gm Ron of the output clamp read 0.52 on one seed of 30 at ss_cold, where mismatch lifts
       the output common mode and the NMOS reset gates lose their drive.
     - noise and offset terms of the clamp
     - PMOS reset gates of 300 um, which gain the drive that the NMOS gates lose, and a 450 um
       bridge (the note on the output clamp).
     - Row reset_gm_ron of ``signoff/operating.toml``, 30 seeds a corner, schematic: 0.075 to
       0.215 at ss_cold, seed 13 of the old draw 0.264 on its own deck. CI: 0.009 at best
       (ff_cold) and 0.221 at worst (ss_cold), met; settling at ss_hot rose to 38.1 ns from the
       larger gates.
   * - X6
     - The merged netlist gave each side of the input pair one length draw, where the drawing
       has sixteen, so the mismatch rows ran on about twice the pair's length spread.
     - offset figure not the drawn circuit's
     - ``merge_fingers.py --apart inp,inn`` keeps the pair's fingers as devices of their own.
       The sinks, sources and cascodes stay merged, about 2 % of the offset's sigma
       (the note on merged fingers).
     - offset at tt, 30 seeds, extracted: -4.95 to +5.65 mV merged, -4.11 to +4.41 mV with the
       pair apart, -4.02 to +3.68 mV with every matched device apart, and -3.88 to +4.14 mV
       on Magic's netlist. tests/test_merge_fingers.py covers the option. CI, pair apart: -3.30 to
       +3.15 mV (other draws, since the sampler gained a device).
   * - X7
     - ``make main`` on a fresh clone stopped at once, because build/merged/ota.spice did not
       exist.
     - the README's main command
     - ``main`` depends on the extracted core and the flow.
     - ``make main`` on a fresh clone with an empty HOME: exit 0 in 6 min 24 s, staircase at tt
       0.1067 % FS.
   * - F1
     - The bias change leaves headroom near 19 mV at ss_hot and ff_hot, under the 30 mV row.
     - dc_gain margin
     - As X3; the row stays on the pending list with its best figure.
     - As X3.
   * - F2
     - A failed operating point may not stop a wake-up run, so latches could start between
       states.
     - startup rows
     - Both wake-up decks give ``optran 1 1 1 0 10u 0`` before ``run``, which deselects the
       transient operating point.
     - A copy of the startup deck that allowed Newton iteration alone did not converge, and
       its run failed with both rows not measured (the note on the wake-up benches' run time).
   * - F3
     - A wake-up figure taken against the run's own last sample passes a circuit that settles
       to a wrong value.
     - startup rows
     - None needed for the startup row, which holds every sample to 4 x input within 1.8 mV.
       startup_mismatch takes the run's last sample, which must lie within 24 mV of 4 x input
       and hold still over five cycles; a gain error is the gain and main rows' to catch.
     - tests/test_post.py and the startup cases in tests/cases.
   * - F4
     - The integrators' DC tie could add its own kT/C to the phi1 term.
     - noise
     - The 1 Gohm ties are noisy=0 and the band is 10 kHz to 10 GHz, above the island's pole.
     - tests/test_noise_integrator.py: sqrt(kT C) within 2 % on 1 and 2 pF.
   * - F5
     - The offset figures were read as the spread of the seeds, which would give 6.4 mV at
       mean + 3 sigma.
     - none
     - The figures are signoff's mean -/+ 3 sigma, not the seeds' spread. The merged sinks
       and sources draw their threshold from m times a finger's area.
     - offset row as X6.
   * - F6
     - With every configuration side by side the CI run is bound by its total CPU time, about
       40 minutes on this machine.
     - CI time
     - The wake-up benches and the side-by-side configurations did not bring it under 30
       minutes. A clkgen and an adc_load with fewer transistors, one clocked-then-held circuit
       in the amplify-phase benches, coarser step limits where the figures allow and shorter
       wake-up runs cut the CPU time by about half (doc/notes/ci-time.md).
     - CI on e617e21: 2591 s, with operating 805 s and the wattsense rows 2253 s side by side.
       CI on b5c5115: 1516 s, with operating 426 s and the wattsense rows 1374 s.
   * - F7
     - The resizing alone does not bring the worst clamp seed to 0.3 by a hand estimate.
     - reset_gm_ron
     - The PMOS gates gain drive where the NMOS gates lose it, which the estimate leaves out.
     - Seed 13 of the old draw reran at 0.264 on its own deck (the note on the output clamp).

Front end drawn and zero-input mode
-----------------------------------

The review of the changed plan (the drawn sampler, cmfb, bias and clkgen, the zero-input mode
and the second channel) found W1 to W4 by reading and hand calculation. W1 and W4 belong to the
parts built here, W3 was taken up with X1 above, and W2 belongs to the second channel, which is
not built (``signoff/pending``). Figures name their ``signoff sim`` run; those given as CI come
from the clean-clone CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - W1
     - ``zero`` and cal_flag both registered from ``cal`` flag the sample sealed at the same
       fall, which was tracked with ``zero`` low, and ``zero`` changes one flip-flop delay after
       the fall of phi1, while the input gates are still on.
     - breaks the zero-current calibration
     - The sampler takes ``zero`` through a latch transparent only while p1d is low
       (xlzn to xkbp), and gates the vinp and zero gates with NAND drivers of p1d and the
       latched mode. ctrl registers ``zero`` from ``cal`` and cal_flag from the registered
       ``zero`` (the note on the zero-input mode).
     - logic bench (tb_ctrl): ``zero`` and cal_flag against the bench's own reference at every
       fall of phi1, and both edges of each calibration by themselves, 1873 checks and no error
       on the RTL. Row zero_edges, ``cal`` moved from 0.1 ns before to 0.1 ns after the fall of
       phi1 on ctrl's gates: no mixed sample at ff_cold (14 zero, 9 normal, run ze4 of the
       note) nor at ss_hot with the sampler drawn (run ze5). Row zero_residual: -32.8 uV at tt,
       -31.5 uV at ss_hot (runs zr1, zr2). CI on 4f7796d, seven cells drawn: zero_edges no mixed
       sample at ss_hot and ff_cold, zero_residual -28.0, -21.7, -26.0 and -25.2 uV at tt,
       ss_hot, ff_cold and ss_cold, logic 1873 checks and no error.
   * - W4
     - One common-centroid array brings each summing-node route past the other side's lower
       plates, about 0.04 fF per um, a gain error of -0.1 % per fF.
     - gain_error on the extracted sampler
     - The summing nodes run on TopMetal2 over the grounded dummy ring, each past its own
       side's units only (the note on the drawn sampler).
     - Row sampler_gain of ``signoff/core.toml`` (3.996 to 4.004): 3.999945 at tt, 3.999947
       at ss_hot, 3.999938 at ff_cold, with 0.45 and 0.43 fF of cross capacitance a side. The
       planted fault (a Metal4 strap on sump under both sides' plates) reads 3.969 at tt and
       fails the row. CI on 4f7796d: sampler_gain 3.99995 at all three corners, the fault
       caught at 3.9661 to 3.9721, and gain_error -0.319 to +0.132 % over the four corners
       with the sampler drawn (-0.344 to +0.165 % with only the core drawn, on b5c5115).
   * - W3
     - The noise bench's typed island charge could not see the drawing's summing-node
       capacitance.
     - noise rows once the sampler is drawn
     - Taken up as X1 above: the island charge is read from the network. With the zero gate,
       the amplify-phase gain is read with a bench current between the plates.
     - CI on 4f7796d, sampler drawn (28.6 and 28.2 fF of summing-node wiring): noise 138.0 uV
       at tt, 153.9 at ss_hot, and 167.0 uV at the fast-hot crossing.

Noise at the top of the supply
------------------------------

One case was found by a run of the landed design outside the review rounds. Its figures name
their run in ``doc/notes/noise-top-of-the-supply.md``; those given as CI come from the
clean-clone CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - Y1
     - Noise 175.1 uV at ff, bcs, 1.32 V, 105 C: vcmi at 0.74 V opens the summing-node switches'
       PMOS partners, whose channel noise is 1.9 times 4kT gds.
     - noise
     - Partners removed.
     - Row noise_fast_hot_high, CI: 158.85 uV.
