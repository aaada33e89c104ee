# wattsense

wattsense is a switched-capacitor current-sense front end for per-core power telemetry in IHP
SG13G2. Every 100 ns it samples the drop across an on-die shunt in a DVFS core rail (75 mV full
scale, riding on a common mode of 0.7 to 1.0 V) and hands the chip's telemetry ADC a gain-of-4
differential sample settled to 0.1 %. It runs from a 1.08 to 1.32 V analog supply over 0 to
105 C and uses sg13_lv devices, cap_cmim capacitors and the kit's resistors only.

The amplifier is a fully differential folded-cascode OTA with a PMOS input pair. Both cascodes
are gain-boosted by folded-cascode auxiliary amplifiers with their own common-mode loops, a
switched-capacitor CMFB drives a split part of the folding sinks, and bottom-plate sampling at
both ends removes the rail's common mode and the switches' signal-dependent charge.

## Block diagram

```
             sampler                               ota + boost_n + boost_p          adc_load
vinp -Rs-[TG p1d]-+ plp -Cs (4 units)-+ sump ---- in-          out+ -+- voutp -[TG]-+ 0.5 pF -+ botp
                  |[short p2]         |[NMOS p1e] vcmi folded cascode|0.47 pF        |        |[ck]
vinn -Rs-[TG p1d]-+ pln -Cs (4 units)-+ sumn ---- in+          out- -+- voutn -[TG]-+ 0.5 pF -+ botn
                   Cf (1 unit) from each summing node to its output     track gates open at rst,
                   output reset to vcm and bridge in phi1 [p1d]        bottom plates open on ck
  cmfb: Cc from each output to ctl, Cr refreshed to vcm and vbn in phi1; preset ties ctl to vbn
  bias: ibias (10 uA) to vbp vbpc vbn vbnc vcmi, with start-up and power-down (pd)
  clkgen: phi1 and phi2 to p1e (early), p1d (late fall), p2 and their complements
  zero: while the sampler's latched copy is high, plp takes vinn through a second TG
```

In phi1 the input plates track the shunt taps, the summing nodes are held at vcmi and the
outputs at vcm. The PMOS reset gates take back on vcm the channel charge that the NMOS reset
gates give at the edges of p1d, and a gate capacitor in the sampler holds the rest, so the vcm
pin, which is shared with the ADC, moves by about 15 mV at the edges. The summing-node
switches open about 1 ns before the input switches. In phi2
the plates are shorted, so 4 vin appears between the outputs. The ADC's bottom plates open on
the fall of phi2 and the sample is the voltage held 1.5 ns later. The track gates open at the
start of phi1, and both plates are then reset to vcm.

In the zero-input mode, which ctrl sets for one sample after each fall of phi1 with cal high,
the gate from vinp to plp stays off in phi1 and a second gate of the same size connects plp to
vinn, so both plates sample the same tap and the ADC sample is the offset of a normal
conversion. The sampler takes zero through a latch that is open only while p1d is low, so the
mode changes only while every input gate is off.

## Results

Figures from the clean-clone CI run of 2026-12-27 (`make test` on commit e9e8744). The rows
of `signoff/wattsense.toml` and `signoff/operating.toml` ran on the seven drawn cells extracted
(the OTA core, clkgen, the sampler, bias and cmfb), their fingers merged by
`layout/merge_fingers.py` except the ota's input pair's and the bias replicas', with ctrl as its
routed gates and adc_load as its schematic (signoff's own table calls these rows schematic,
since each bench holds a schematic block too). `doc/datasheet.md` is generated from the same
run. Corners: tt, ss_hot, ff_cold and ss_cold of the specification; `signoff/operating.toml`
adds ff_hot (ff, bcs passives, 1.08 V, 105 C) and sf (1.2 V, 27 C). Mismatch rows use the kit's
fixed seeds. A row that is not met, or not built, stands in `signoff/pending`.

| Row | Limit | Typical (tt) | Worst over corners | Status | From |
|---|---|---|---|---|---|
| main_tt, staircase worst cycle error | at most 0.6 % FS | 0.101 % FS | (tt only) | met | extracted |
| main_corners, staircase worst cycle error | at most 0.6 % FS | 0.101 % FS | 0.115 % FS (ff_cold) | met | extracted |
| settling to 0.1 % | at most 40 ns | 31.3 ns | 39.5 ns (ss_hot) | met | extracted |
| settling_stretch (gates nothing) | at most 20 ns | 31.3 ns | 39.5 ns (ss_hot) | missed, stretch | extracted |
| gain_error, mean -/+ 3 sigma of 30 seeds | -0.5 to 0.5 % | -0.331 to +0.154 % | -0.390 % (ff_cold) | met | extracted |
| dc_gain | at least 75 dB | 93.7 dB | 86.5 dB (ss_hot) | met | extracted |
| pm_diff | at least 55 deg | 88.6 deg | 88.0 deg (ff_cold) | met | extracted |
| pm_cm | at least 55 deg | 100.9 deg | 98.1 deg (ss_cold) | met | extracted |
| pm_boost_n | at least 55 deg | 74.4 deg | 72.6 deg (ff_cold) | met | extracted |
| pm_boost_p | at least 55 deg | 65.3 deg | 65.0 deg (ss_cold) | met | extracted |
| noise, input-referred, estimated from kT/C and .noise | at most 170 uV | 136.8 uV | 153.6 uV (ss_hot) | met | extracted |
| offset, mean -/+ 3 sigma of 30 seeds | -6 to 6 mV | -4.14 to +3.86 mV | (tt only) | met | extracted |
| power | at most 1.5 mW | 1.215 mW | (tt only) | met | extracted |
| startup from the powered-down operating point, pd, preset and zero from ctrl's gates | at most 20 cycles | 9 | 11 (ss_cold) | met | extracted |
| model_agreement, model gain error less the transistors' | -0.1 to 0.1 pp | +0.029 pp | +0.065 pp (ss_cold) | met | model and extracted |
| logic_errors, logic_checks, logic_reset | 0 errors, at least 100 checks, 0 unknowns | 0 errors, 1873 checks, 0 unknowns | (no corner) | met | testbench on RTL and model, reset test on RTL and gates |
| flow_setup, flow_hold, flow_violations | slack at least 0 ns, 0 violations | | 29.22 ns setup, 0.112 ns hold, 0 violations (slow and fast) | met | routed ctrl |
| rule_lu_b, rule_wide_space, rule_wide_checked | at most 20 um, 0 pairs, at least 1 pair | 12.91 um, 0 pairs, 8 pairs | (no corner) | met | layout |

The project's own rows, from the same run:

| Row | Limit | Typical (tt) | Worst over corners | Status | From |
|---|---|---|---|---|---|
| model_settling, model against transistors 10 ns into phi2 | -2 to 2 ns | +0.50 ns | +1.86 ns (ss_cold) | met | model and extracted |
| startup_valid, first cycle flagged valid by ctrl less the wake-up cycles | at least 0 cycles | 9 | 7 (ss_cold) | met | extracted |
| main_mismatch, staircase with its zero at one end of vcore, 3 seeds | at most 0.6 % FS | 0.112 to 0.348 % FS | 0.348 % FS (tt, seed 2) | met | extracted |
| boost_window_low, slower boost loop over the closed loop | at least 1 | 2.68 | 2.62 (ff_cold) | met | extracted |
| boost_window_high, non-dominant pole over the faster boost loop | at least 1 | 21.8 | 17.0 (ss_cold) | met | extracted |
| startup_mismatch, wake-up from the powered-down operating point, 3 seeds | at most 20 cycles | 9 to 10 | 11 (ss_cold) | met | extracted |
| noise_fast_hot, noise at ff, bcs, 1.08 V, 105 C | at most 170 uV | (one case) | 161.3 uV | met | extracted |
| noise_fast_hot_high, noise at ff, bcs, 1.32 V, 105 C | at most 170 uV | (one case) | 158.8 uV | met | extracted |
| vcm_kick, vcm pin against its mean over a late cycle at zero input | at most 20 mV | 11.7 mV | 13.5 mV (ff_cold) | met | extracted |
| reset_gm_ron, output clamp in phi1, every seed of 30, read in the gain bench | at most 0.3 | | 0.269 (ss_cold, seed 6) | met | extracted |
| zero_residual, zero sample with 75 mV on the taps less a normal sample with both taps on vinn's tap | -60 to 60 uV | -28.5 uV | -28.5 uV (tt) | met | extracted |
| zero_edges, samples neither zero nor normal, cal moved 0.1 ns about the fall of phi1 | none | | 0 (ss_hot and ff_cold) | met | extracted, ctrl's gates |
| headroom, least Vds - Vdsat of the output branches and boosters | at least 30 mV | 37.4 mV | 19.1 mV (ss_hot) | missed, pending | extracted |
| cascode_current, least rising cascode current in a 75 mV step | at least 30 uA | 48.3 uA | 44.1 uA (ff_cold) | met | extracted |
| cascode_current_82, the same in an 82 mV step | at least 30 uA | 41.9 uA | 37.4 uA (ff_cold) | met | extracted |
| step_error, each settled 300 mV step against 4 x 75 mV | -0.5 to 0.5 % | -0.130 % | -0.234 % (ff_hot) | met | extracted |

The sampler, cmfb, bias and clkgen rows of `signoff/core.toml` are in the layout section.

![The staircase at tt: the ADC sample against four times the input, and each cycle's error](doc/staircase_tt.png)

`make main` writes this plot to `build/staircase_tt.png`. The committed `doc/staircase_tt.png`
was made by `python3 -m wattsense.plot staircase` from the staircase run at tt of the CI run
above (extracted front end).

Open, and on `signoff/pending` with their figures: the 30 mV saturation margin of the output
branches, 19.1 mV at ss_hot and 19.3 mV at ff_hot with the tracking bias, which is within 0.4 mV
of what the drawn core leaves any bias at 1.08 V (six recorded attempts); the output common
mode of the first samples after a preset start under mismatch, -88.0 to +74.1 mV from vcm over
the gain bench's 120 runs; two planted faults that no row catches, the booster fault since
boost_n's pair was enlarged and the dropped output capacitor since the noise rows gained margin
(listed misses); and the second channel, which is not built. The settled output common mode
under mismatch is the branches' common-mode balance d, which the bias replicas set
(doc/notes/output-cm-under-mismatch.md). The kit draws mismatch in netlist order, so a change
that adds or removes devices gives every seeded row other draws. The wake-up under mismatch is
met on the draws of this netlist (8 to 11 cycles), while on those of the netlist before, seed 1
settled 20.4 to 23.9 mV below vcm, outside the wake criterion's 20 mV, at all four corners. The
spread of d did not change, so another draw can again fall outside.

Every row met with only the OTA core drawn (CI run on b5c5115) is met with the seven cells drawn.
Drawing the sampler at first missed vcm_kick (29.1 mV at tt) and settling (40.96 ns at ss_hot),
which staggered contacts in its reset gates and bridge and resized PMOS reset gates (380 um) and
bridge (400 um) mended (doc/notes/drawn-sampler-edges.md). The noise bench's amplify-phase gain
read 113 once the zero gate coupled the other tap to plp, and now drives the plates by a bench
current (doc/notes/noise-read-from-the-circuit.md). With fast transistors at 1.32 V and 105 C
the noise read 175.1 uV, because vcmi near 0.74 V opened the PMOS partners of the summing-node
switches, whose channel noise in the kit's model is 1.9 times 4kT gds. The partners were
removed, and the row noise_fast_hot_high now holds that case (doc/notes/noise-top-of-the-supply.md).
doc/crossings.rst gives the noise at every crossing of transistors, passives and supply at 105 C.

## Budget

The budget is printed by `python3 -m wattsense.budget` and copied here unchanged between the
markers; `tests/test_budget.py` holds this section to the script's output. A0 and the loop's
unity-gain frequencies are schematic figures of the ota_ac and pm_diff benches, the device gm
come from the gm/ID tables, and the OTA noise, clamp noise, switch noise, settling, injection
and ADC lines are the plan's allocations, not measurements. The benches' figures are in the
results above; where a bench reads more than its allocation (noise at ss_hot), the row is open.

<!-- budget start -->
Feedback factor beta = 0.1724, A0 = 23281 (87.34 dB) at ss_hot. The differential loop crosses unity at 33.0 MHz at ss_hot and 40.5 MHz at tt, so the OTA unity-gain frequency f_cl / beta is 191 and 235 MHz. For comparison, gm / (2 pi C) of the input pair at tt into the 1.647 pF amplify-phase load is 355 MHz without wiring.

### Gain error

| contribution | value (%) | allocation (%) |
|---|---|---|
| finite gain, 1 / (A0 beta) | 0.025 | 0.10 |
| Cs/Cf mismatch, 3 sigma | 0.184 | 0.18 |
| incomplete settling | 0.050 | 0.05 |
| OTA-side injection | 0.050 | 0.05 |
| ADC sampling | 0.050 | 0.05 |
| total | 0.359 | 0.43 |
| the specification's limit | 0.50 |  |

Over: Cs/Cf mismatch, 3 sigma is 0.1837 % against its allocation of 0.18 %.

Cs/Cf: one unit of 166.7 um2 has sigma 0.0775 %. Cs of 4 units over Cf of 1 gives sqrt(1/4 + 1/1) x 0.0775 % = 0.0866 % per side, and the differential gain averages the two sides, so sigma is 0.0612 % and 3 sigma 0.184 %.

### Noise, differential, input-referred

| contribution | rms (uV) |
|---|---|
| summing-node kT/C at 105 C | 123.0 |
| OTA thermal, amplify phase | 90.0 |
| output clamp, gm Ron = 0.032 | 30.0 |
| input short and ADC switches | 50.0 |
| total, root sum square | 163.2 |
| the specification's limit | 170 |

### Offset at tt, input-referred

| contribution | value (mV) |
|---|---|
| input pair, 1 sigma | 0.678 |
| folding sinks by gm ratio, 1 sigma | 0.425 |
| sources by gm ratio, 1 sigma | 0.201 |
| OTA, 1 sigma | 0.825 |
| 3 sigma x referral 1.458 | 3.610 |
| injection mismatch | 0.500 |
| total, 3 sigma | 4.11 |
| the specification's limit | 6 |

### Settling to 0.1 % at ss_hot

| step | time (ns) |
|---|---|
| clock path | 1.00 |
| slewing | 1.00 |
| linear, ln(1000) tau, f_cl = 33.0 MHz | 33.32 |
| doublet and ADC switch | 3.00 |
| total | 38.32 |
| the specification's limit | 40 |
<!-- budget end -->

## Blocks

Each block is one hand-written SPICE subcircuit in `netlist/`. The leaf blocks are the cells of
the signoff configuration, and the top level `wattsense` is included by the testbenches.

| Block | Ports | Contents |
|---|---|---|
| wattsense | vdda vssa vinp vinn vcm ibias pd preset zero phi1 phi2 voutp voutn | top level, wiring and the wire loads between the drawn cells |
| sampler | vinp vinn plp pln sump sumn voutp voutn vcm vcmip vcmin p1e p1d p1db p2 p2b zero zerob vdda vssa | input gates, plate short, Cs as 4 cap_cmim units of 0.25 pF a side, Cf as 1 unit, NMOS summing-node switches, output reset gates (200 um NMOS, 380 um PMOS) and the 400 um bridge between the outputs, a 6 pF NMOS gate capacitor on vcm, the zero latch and the gate from plp to vinn; drawn |
| ota | inp inn outp outn ctl vbp vbpc vbn vbnc xp xn yp yn gnp gnn gpp gpn vdda vssa | 500 uA tail, PMOS input pair of 4 instances a side in common-centroid order, folding sinks split into a fixed part (vbn) and a CMFB part (ctl), 140 uA cascode branches driven by the boosters, 0.47 pF between the outputs for the noise bandwidth; drawn |
| boost_n | inp inn outp outn senp senn vbp vbpc vbn vbnc vdda vssa | PMOS-input folded-cascode booster for the NMOS cascodes, common-mode loop against vbnc, 140 fF on each output; drawn |
| boost_p | inp inn outp outn senp senn vbp vbpc vbn vbnc vdda vssa | NMOS-input folded-cascode booster for the PMOS cascodes, common-mode loop against vbpc; drawn |
| cmfb | outp outn vcm vbn ctl preset p1 p1b p2 p2b vdda vssa | switched-capacitor CMFB, Cc = Cr = 50 fF; drawn |
| bias | ibias pd vbp vbpc vbn vbnc vcmi vdda vssa | wide-swing cascode bias whose cascode and vcmi levels sit on triode replicas of the sinks and sources, start-up, power-down clamps; drawn |
| clkgen | phi1 phi2 zero p1e p1eb p1d p1db p2 p2b zerob vdda vssa | buffers, p1d delay, p2 gated by p1d, zerob for the sampler's latch; drawn |
| adc_load | inp inn vcm ck rst vdda vssa | the ADC's sampling capacitors (2 units a side), bottom-plate switches on ck, track gates and reset on rst |

The sampler's plate nodes (plp, pln) and the cascode nodes of the OTA are ports so that the
amplify-phase testbenches can tie and probe them. Each side's summing-node switches return to a
pin of their own (vcmip, vcmin), which the top level ties to vcmi, so that the noise testbench
can read the island's charge from the switch current.

## Control logic

`logic/ctrl.sv` is the sequencer, in synthesisable SystemVerilog. Its clock is phi1. It is
synthesised to the kit's standard cells by the stock OpenROAD flow (`flow/`), and its
gate-level netlist drives pd, preset and zero of the transistor circuit in the startup
testbench and zero in the zero_edges testbench.

| Port | Direction | Function |
|---|---|---|
| clk | input | phi1 |
| rst_n | input | asynchronous reset, active low: pd and preset high, flags low |
| en | input | enable from the telemetry |
| cal | input | calibration request from the telemetry |
| pd | output | front end's power-down |
| preset | output | front end's CMFB preset |
| valid | output | the ADC sample of this cycle is settled |
| cal_flag | output | the ADC sample of this cycle is valid and a zero sample |
| zero | output | the front end's zero-input mode, cal registered on the fall of phi1 |

With en high, pd is released on the next rise of phi1, which starts cycle 0. preset stays high
through cycle 5 and falls on the rise of phi1 that starts cycle 6. valid is first set for the
sample of cycle 18. The worst wake-up under mismatch was 14 cycles when the count was set, 12 in
the CI run on e617e21, 17 in the run on b5c5115 and 11 in the run on e9e8744 (startup_mismatch),
so the count leaves 1 to 7 cycles of margin on the draws that wake.
With en low, pd and preset are asserted on the next rise of
phi1, so the front end powers down within a cycle, and valid falls on the next fall of phi1.

The input is sampled on the fall of phi1 and reaches the ADC at the next fall of phi2. valid
and cal_flag are registered on that same fall of phi1 and hold until the next one, so the
flags that the telemetry reads with an ADC sample always describe the input of that sample.
zero is registered from cal on the fall of phi1, so the sample sealed at the next fall takes
the vinn tap on both plates, and cal_flag is registered from zero, so it marks exactly the zero
samples: the first sample after cal rises is a normal one and unflagged, and the last zero
sample is flagged. The sampler takes zero through a latch that is open only while p1d is low,
so a sample is wholly zero or wholly normal (doc/notes/zero-input-mode.md). A sample taken
during the wake-up is never flagged for calibration.

`logic/tb_ctrl.sv` is a self-checking Icarus testbench around ctrl and the real-number model.
It holds pd, preset, valid, zero and cal_flag cycle by cycle to counts typed in the testbench
(release on the next rise of phi1, preset for 6 cycles, first valid sample 18), checks every
valid sample against 4 times its input (a zero sample against zero) within 0.3 mV through the
model, checks both edges of every calibration by themselves, and covers both calibration
transitions with cal moved in phi1 and in phi2, disable during wake-up and while
running, en low for a single cycle, and reset in every state. `logic/tb_reset.sv` drives the
inputs to X, 0 and 1 with the clock running or stopped, asserts reset and counts outputs that
are unknown after it. It runs on the RTL and on the routed gate netlist with the PDK's
standard-cell Verilog. `python3 -m wattsense.logic` runs both and prints errors, checks and
reset_unknowns for the logic rows.

`flow/run.sh` runs the PDK's stock OpenROAD flow on ctrl into `build/flow` (`make flow`),
with the slow and fast corners, a 5 % derate in `flow/constraint.sdc` and 0.1 ns of hold
margin. phi1 is constrained at 100 ns. `python3 -m wattsense.flow` times the routed block with
its parasitics, one corner's Liberty at a time, and reads the violations of the detailed
route. `python3 -m wattsense.gates` turns the routed netlist into a SPICE subcircuit of the
PDK's standard cells (`build/flow/ctrl.spice`), which the startup testbench runs on vdda with
its clock on the phi1 pin.

## Real-number model

`model/wattsense.sv` is a real-number model of the front end for Icarus. Per cycle it holds the
input at the fall of phi1 and gives the ADC sample at the fall of phi2 from the capacitor
ratio, the OTA's finite gain through the feedback factor, slewing and single-pole settling at
the loop's bandwidth, the offset and the ADC's hold. The model bench (`python3 -m
wattsense.model bench`, one signoff command bench) extracts these parameters at each corner
from block decks on the same netlists as the other benches, runs the gain testbench on the
transistors and the model on the same stimulus, and prints the difference of their gain
errors for model_agreement. It also compares a full-scale step 10 ns into phi2 for
model_settling. `doc/model.md` gives the equations and the source of each parameter, and
`make linearity` and `make dvfs-record` run the long records that the datasheet quotes.

## Layout

The front end is drawn as seven leaf cells, written to `build/layout/{cell}.gds`: `ota`,
`boost_n`, `boost_p`, `clkgen`, `bias` and `cmfb` by `layout/core.py`, and the `sampler` by
`layout/sampler.py`, which uses the same primitives. adc_load stays a schematic, because it
stands for the telemetry ADC's input, and the top level is wiring between the drawn cells with
its wire estimates. Every transistor, tie, resistor and MIM capacitor is a PCell of the PDK's
SG13_dev library, made one at a time through the KLayout Python module of `$PYTHON_EXE`, and the
cells and their wiring are drawn with gdstk. W, L and ng are read from `netlist/{cell}.spice`
each time the scripts run, and every device is placed by its drawn extent, so a resized device
flows through. The floorplans name every instance, so a script stops with the instance names
when a cell gains or loses a device.

Each cell of `layout/core.py` is a stack of device rows:

- NMOS rows sit over a ptap row, so every N+ area lies well within the 20 um of LU.b.
- PMOS rows sit over a 1 um wide ntap row inside their own NWell, which is vdda or, where the
  netlist ties the body to the source node, that node (tail of both input pairs, ct of the
  boost_p common-mode pair, sr of the bias's vcmi replica).
- The OTA input pair is one row of its 8 instances in the netlist order (abba on each side)
  with a dummy at each end, tied to tail.
- The folding sinks xm3p and xm3n and their CMFB part xm4p and xm4n are split into units (2
  fingers for xm3, 1 for xm4) and interdigitated over two rows, the second the mirror of the
  first, with dummies tied to vssa at the row ends.
- The PMOS sources and cascodes share one row in mirror order (xm7p xm6p xm6n xm7n), and so do
  the NMOS cascodes (xm5p xm5n). The boosters follow the same rule for their two halves.
- In the bias, the replica sinks (xmn1, xmn6, xmn8, xmn10) and sources (xmp1, xmp6) stand in
  one row each in a symmetric order about the reference, with dummies at the ends, and the rppd
  resistors are two equal units each in one row with dummies (doc/notes/drawn-bias-cmfb.md).
- The cmfb's Cc and Cr of both sides stand in two rows of two, each mirrored about the centre
  line, with ctl running up the middle between them.
- clkgen is one NMOS and one mirrored PMOS row sharing a channel, each output's driver at the
  side where that output leaves (doc/notes/drawn-clkgen.md).

The sampler is a common-centroid array of its ten capacitor units (two rows of five, the two Cf
units mirror images about the centre) inside a ring of grounded dummy units, with the top
plates on the summing nodes. The summing nodes run on TopMetal2 over the dummy ring, each past
its own side's units only, to the summing-node switches at the array's right edge. The input,
zero and reset gates and the bridge stand in a band above and below the array on the side of
the net they switch, and the reset gates and the bridge carry staggered contacts, which keep
the output wiring off each other and off vcm (doc/notes/drawn-sampler.md,
doc/notes/drawn-sampler-edges.md).

Sources and drains are strapped on Metal2 over the active, and a poly bar with contacts joins
the gates above it. Metal3 drops lead from each terminal to a channel above its row, where each
net has one Metal4 track, and Metal5 trunks at the sides of the cell join the channels. Every
port is labelled on its trunk. The tracks of one half of the circuit, the quiet nets and the
other half follow each other in that order, so the two sides of a differential signal never run
side by side, and the trunks of the two halves stand on opposite sides of the cell.

`make layout` writes the GDS files and the pictures `doc/frontend_layout.png` (every drawn
cell) and `doc/sampler_layout.png`. `python3 layout/core.py ota` remakes one cell without the
picture. The PCells are kept in `build/layout/pcells`, and GDS files are never committed.

![The drawn cells: boost_n, boost_p, ota, clkgen, bias, cmfb and the sampler from left to right](doc/frontend_layout.png)

The supply trunks of each cell are 1.2 um wide on Metal5, 0.255 um from the next trunk, where
the kit's wide-metal rule asks 0.24 um. The OTA's 0.47 pF output load is one cap_cmim in its own
row above the NMOS cascodes. The folding sinks keep an even finger count (28 of 5.44 um), so their
units split into a common centroid.

`signoff run signoff/core.toml` checks the seven cells: DRC in the PDK's KLayout deck, LVS by
Magic and netgen, extraction, and one row on each block alone at the tt, ss_hot and ff_cold
corners of the specification. The benches feed each block from the bias block. A booster's
inputs sit at the level that the bias replicates for its folding or source nodes, and the OTA
bench holds its cascode gates at vbnc and vbpc and its output common mode with ideal sources
that only a bench may use. The bias and cmfb rows simulate the drawn cell and its schematic in
the same run (`python3 -m wattsense.blockrow`), the sampler row holds the summing nodes with
bench amplifiers and steps the plates differentially, and the clkgen row loads the clock lines
with the sampler's and the cmfb's own gates. The limits of these rows are the project's own.
Device area is the gate area (W L) of every transistor with the MIM and resistor area, from the
schematic. The clean-clone CI run recorded in the results gave, extracted:

| Cell | Area (um2) | Device area (um2) | Extracted wiring (fF) | Row | Limit | tt | Worst |
|---|---|---|---|---|---|---|---|
| boost_n | 4150.6 | 300 | 163.5 | boost_n_gain, open-loop DC gain | at least 40 dB | 48.8 dB | 46.7 dB (ss_hot) |
| boost_p | 2797.0 | 73 | 128.6 | boost_p_gain, open-loop DC gain | at least 40 dB | 49.8 dB | 45.6 dB (ss_hot) |
| ota | 16365.6 | 1552 | 713.9 | ota_gain, open-loop DC gain with held cascode gates | at least 40 dB | 46.4 dB | 43.4 dB (ss_hot) |
| clkgen | 1772.8 | 26 | 119.7 | clkgen_early, p1d fall less p1e fall | at least 0.5 ns | 1.242 ns | 0.842 ns (ff_cold) |
| | | | | clkgen_p2, p2 rise less p1d fall | above 0 ns | 1.974 ns | 1.163 ns (ss_hot) |
| sampler | 13932.8 | 2421 | 750.6 | sampler_gain, differential charge gain from the plates | 3.996 to 4.004 | 3.99996 | 3.99995 (ff_cold) |
| bias | 8174.8 | 778 | 315.8 | bias_lines, largest line difference from the schematic | at most 10 mV | 0.001 mV | 0.001 mV (tt) |
| cmfb | 2013.0 | 136 | 93.5 | cmfb_ctl, settled ctl against the schematic | at most 5 mV | 1.540 mV | 1.823 mV (ff_cold) |

The seven cells cover 49,210 um2, of which the devices take 5,290 um2. After the ota, the sampler
(its capacitor array with the dummy ring, 2,995 um2 of MIM) and the bias are the largest.

DRC is clean and LVS matches for all seven cells. The drawn cells carry no wire-load estimates,
because extraction gives those capacitances. The output, summing-node and ctl routing estimates
between the cells are in `netlist/wattsense.spice` (and in the copy of the top level in
`benches/amplify.inc`). `signoff/wattsense.toml` and `signoff/operating.toml` give the drawn
cells a layout key, so every bench of both configurations simulates the extracted front end,
with adc_load as its schematic and ctrl as its routed gates.

Magic writes each finger as a device of its own (344 transistors in the ota against 19 in its
schematic). `make extracted` runs `signoff extract` on the drawn cells and then
`layout/merge_fingers.py`, which writes each device's parallel fingers back as one finger with m,
their count, keeping every extracted wire capacitance; `signoff/wattsense.toml` names these
netlists as the cells' `extracted` views, which signoff matches against the schematic and holds
against Magic's capacitance. They simulate about three times faster; on the deck of the planted
booster fault at ff_cold the loop crossed unity at 256.06 MHz with them and 256.05 MHz with
Magic's netlist, both at 59.32 deg (doc/notes/merged-fingers.md, where a first cut with ng lost
17 % of the gate capacitance). `signoff/core.toml` simulates Magic's netlist as it is.

The ota's input pair is the exception (`--apart inp,inn`): its 32 fingers stay devices of their
own, because the kit draws each instance's length and width shifts once whatever its m, and a
2 nm length draw on the pair's 0.18 um moves the offset. With the pair merged into one device a
side, offset at tt read -4.95 to +5.65 mV (mean -/+ 3 sigma of 30 seeds); with its fingers apart,
-4.11 to +4.41 mV, where Magic's netlist, every finger apart, read -3.88 to +4.14 mV (the merged
ota then holds 43 transistors, and a run takes about 12 % longer). The folding sinks (l 1.5 um)
and PMOS sources (l 0.5 um) stay merged, since their length draws come to about 2 % of the
offset's sigma, and so do the cascodes, whose share is divided by their own gain
(doc/notes/merged-fingers.md).

The bias replicas on ibias and vbp keep their fingers apart in the same way (`--apart
ibias,vbp`), and every capacitor unit of the sampler stays an instance of its own, so the
mismatch rows draw each unit of the drawn array. With `--names`, each merged device takes the
name of its schematic device (a device's second and later apart fingers add _2, _3 and so on),
so the benches that read devices by name, those of `signoff/operating.toml` and the output
clamp of the gain bench, run on the extracted netlists. Devices of one class of nets and sizes
take the names of that class's schematic devices in order.

### Layout rules

`python3 -m wattsense.layout_rules GDS [GDS ...]` measures two of the kit's rules on the drawn
cells, besides the kit's DRC deck, and is the bench layout_rules of `signoff/wattsense.toml`
(rows rule_lu_b, rule_wide_space and rule_wide_checked). Every top cell is flattened and
measured on its own, and each layer is merged first, so touching shapes are one shape. Layer
numbers and rule values are those of the kit's `sg13g2.lyp` and `sg13g2_tech_default.json`. The
bench also reads the run's netlist and stops unless every cell simulated there is among the
files measured.

| Figure | Kit rule | Measured |
|---|---|---|
| lu_b_max_um | LU.b | Largest distance, to within 0.01 um, from any point of N+ Activ outside NWell to the nearest substrate tie (Activ under pSD outside NWell), worst over all top cells |
| wide_space_violations | M1.e, M1.f, Mn.e, Mn.f, TM2.bR | Pairs closer than the rule's space |
| wide_pairs_checked | the same | Pairs measured |

| Rule | Layer | Wider than | Parallel run above | Space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 outside IND | 5 um | 50 um | 5 um |

A wide piece is the part of a merged shape that is wider than the rule's width. A measured pair
is two merged shapes of one layer, at least one of them holding a wide piece, where an edge of
the wide piece faces an edge of the other shape across open space closer than twice the rule's
space, and the two edges overlap by more than the rule's run. A pair is counted once for every
rule that measures it. The kit's deck runs these rules as a shielded check against the layer's
own wide pieces, which drops two wide lines facing each other, and the kit's LU.b check flags
only an N+ area with no tie in reach at all; this measurement counts such a pair and gives the
farthest point. On the drawn core the CI run of 2026-12-25 on commit 3a77a85 read an LU.b
reach of 11.54 um, and 3 wide-metal pairs measured with none too close.

The measurement stops with a message and prints no figures for a missing or unreadable file, a
file with no top cell, a file with nothing on Activ or on Metal1 to TopMetal2, an N+ area
without a tie in its top cell, or a run with no N+ area outside NWell.

### Planted faults

Six planted faults run in CI: five as `[[fault]]` entries of `signoff/wattsense.toml` and the
layout fault of the sampler in `signoff/core.toml`. Each is a patch in `tests/faults/` that
signoff applies to a copy of the project before its build (`make extracted` for the circuit and
layout faults of the wattsense rows, `make layout` for the sampler's). The figures are from the
CI run on e9e8744, except the model bench's, which comes from the run on dc02266. Each fault
copy runs only the row that its fault must fail.

| Patch | What it plants | Must fail |
|---|---|---|
| boost_n_load_cap.patch | boost_n drawn and netlisted without its two 140 fF output loads | pm_boost_n; a listed miss since the larger booster (59.01 to 63.23 deg without the loads) |
| ota_diff_cap_dropped.patch | the ota's 0.47 pF capacitor between its outputs left out of its netlist and layout | noise_fast_hot; a listed miss since the summing-node switches lost their PMOS partners (167.26 uV, caught at 172.8 uV before) |
| ota_tie_row_dropped.patch | the substrate tie row between the folding sinks and the NMOS cascodes left out of the ota | rule_lu_b (caught: 29.61 um) |
| pmos_cascodes_unboosted.patch | the ota's PMOS cascode gates wired to vbpc, boost_p's common-mode reference, instead of to boost_p's outputs; the operating point stays, the boost is lost | dc_gain (caught: 66.2 to 70.5 dB over the corners). The model bench on a patched copy at tt (`signoff sim`) read A0 70.9 dB instead of 94.2 dB and a gain error of -0.179 % against the transistors' -0.212 %, so the model follows the slip |
| valid_early.patch | ctrl raises valid one cycle early (the wake count compared one short) | logic_errors (caught: 7 failed checks) |
| sampler_sum_strap.patch | a Metal4 strap on sump under the upper row of the sampler's array, beneath both sides' lower plates | sampler_gain (caught: 3.9661 to 3.9721) |

## Running

The project needs `signoff`, the machine's sign-off command, and ngspice 45 with the IHP
SG13G2 PDK under `PDK_ROOT`, Python 3 with NumPy, Matplotlib, gdstk and the klayout package
(installed by the commands below), the KLayout Python module in `$PYTHON_EXE` for the PDK's
PCells, Icarus Verilog, Yosys and OpenROAD, and OpenROAD-flow-scripts under `FLOW_HOME`
(`/opt/orfs/flow` when unset). `signoff` judges every row. Its last line is the verdict, and only SIGNOFF PASS is
signed off. Open items stand in `signoff/pending`, so a run currently ends in SIGNOFF OPEN.

Three configurations are judged:

| Configuration | Kind | Netlists | Rows |
|---|---|---|---|
| `signoff/wattsense.toml` | models | the seven drawn cells extracted (fingers merged), ctrl as its routed gates in the PDK's standard cells, adc_load as its schematic | every locked row of the specification, and the project's zero_edges, startup_valid, startup_mismatch, main_mismatch, model_settling, boost_window_low, boost_window_high, noise_fast_hot, noise_fast_hot_high, vcm_kick, reset_gm_ron and zero_residual; the model, logic, flow and layout-rule benches; five planted faults |
| `signoff/operating.toml` | models | the same netlists, the drawn cells named after their schematic devices | rows read from devices by name: headroom, cascode_current, cascode_current_82 and step_error; corners of the specification plus ff_hot and sf |
| `signoff/core.toml` | analog | the seven drawn cells | DRC, LVS, extraction, one row on each cell alone, and the planted sampler fault |

| Command | What it does |
|---|---|
| `make main` | draws, extracts and merges the drawn cells and runs the flow if they are not built, then the 100-cycle staircase at typical, printing each cycle's input, sample and error, and writing `build/staircase_tt.png` |
| `make layout` | draws the seven cells into `build/layout/` and their pictures into `doc/frontend_layout.png` and `doc/sampler_layout.png` |
| `make extracted` | extracts the drawn cells with `signoff extract` and merges each device's fingers into `build/merged/`, named after the schematic's devices, the netlists that the benches simulate |
| `make flow` | ctrl through the stock OpenROAD flow into `build/flow`, and its gates as `build/flow/ctrl.spice` |
| `make logic` | ctrl's testbench around the model, and the reset test on the RTL and on the gates |
| `make linearity`, `make dvfs-record` | the model's long records at the tt parameters of a model bench run, written to `doc/records/` and `doc/model_linearity.png` |
| `make datasheet RUN=folder RUN_TEXT="..."` | copies a finished `make test`'s tables to `doc/run/`, plots its curves into `doc/` and writes `doc/datasheet.md` |
| `make crossings` | each block's shortest bench at the six crossings of `sweeps/crossings.toml`, outside CI (see `doc/crossings.rst`) |
| `make test` | rebuilds the gm/ID tables, runs the Python tests, draws, extracts and merges the drawn cells, runs the flow on ctrl, runs `signoff run` on the three configurations in `signoff/` side by side and prints the pending list |

They install the Python packages they use with pip. On a machine without make or git, `.ci/run`
installs them with apt-get before it calls `make test`.

CI runs `.ci/run`, which installs what it uses and calls `make test`. On a clean clone on this
8-core machine with an empty HOME and nothing else running (`env -i PATH="$PATH"
PDK_ROOT="$PDK_ROOT" HOME= bash .ci/run`), the CI run of 2026-12-27 on commit e9e8744 took 836 s
(14 minutes) and ended with exit 0: `signoff/core.toml` SIGNOFF PASS, `signoff/operating.toml`
and `signoff/wattsense.toml` SIGNOFF OPEN with everything that failed on the pending list. The
three configurations ran side by side: `signoff/operating.toml` took 70 s for its rows, and
`signoff/wattsense.toml` 732 s for its rows and 68 s for its five faults. signoff dispatches the
locked rows first and then the project's rows in the order of `signoff/wattsense.toml`, so the
longest of them come first. The runs of the day before took 1511 to 1614 s. The machine, not the
circuit, makes the difference: the staircase deck at tt took 152 s on commit 894dfe0, whose
sampler still had the PMOS partners, and 147 s on e9e8744, both on the day of this run, against
about 420 s a run in the ledger of the run on 4f7796d. A clean-clone run on commit 57892b9, which
adds only the records of that run, took 839 s with exit 0 and the same figures, and `make main`
on a fresh clone of it with a HOME of its own ended with exit 0 in 3 min 18 s, with the
staircase at tt at 0.1007 % FS. The last clean-clone run, on commit fa32ffa (documents and the
pending list's wording only), took 815 s with exit 0 and the same verdicts: `signoff/operating.toml`
81 s, and `signoff/wattsense.toml` 711 s for its rows and 62 s for its faults.
doc/notes/ci-time.md holds the ledgers and the attempts.

## Documents

- `doc/datasheet.md`: the datasheet, generated by `python3 -m wattsense.datasheet` from the recorded run in `doc/run/` and the model's records in `doc/records/`
- `doc/model.md`: the real-number model, its equations and the source of each parameter
- `doc/design_review.rst`: the review of the plan, of the first whole circuit, of the changed plans and of the landed design, with the test or run that covers each case
- `doc/crossings.rst`: the crossings of the specification's ranges and what each block did there
- `doc/notes/`: one note for each design failure met so far, with its cause and fix
- `sizing/`: the gm/ID table deck and its tables, and the device list that `python3 -m wattsense.sizing` sizes
- `python3 -m wattsense.budget`: the error, noise, offset and settling budget from the design's numbers
