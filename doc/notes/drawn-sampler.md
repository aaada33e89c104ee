# Drawn sampler

The sampler is drawn by `layout/sampler.py` as one leaf cell, `build/layout/sampler.gds`, from
the primitives of `layout/core.py` (the kit's PCells fetched through `$PYTHON_EXE`, the Metal3
columns, Metal4 tracks and Metal5 trunks). Its floorplan names every device of
`netlist/sampler.spice`, and the script stops when the device list changes. `make layout` runs it
after `layout/core.py`, and writes the picture `doc/sampler_layout.png`.

![The drawn sampler: the capacitor array in the middle, the P-side band above it, the N-side band and xdc below it, the summing-node switches at its right edge](../sampler_layout.png)

## Floorplan

The ten capacitor units (12.9 um square cap_cmim) form one array of two rows and five columns,
inside a ring of dummy units. The dummies of the ring rows are 12.9 by 6.45 um, those of the ring
columns 6.45 by 12.9 um, and the corners 6.45 um square. Every active unit thus sees a MIM edge
2.8 um away on each side, with 1,331 um2 of dummy MIM where a ring of full units would take
2,995 um2. The Metal5 plates are 1.6 um apart.

| | column 0 | column 1 | column 2 | column 3 | column 4 |
|---|---|---|---|---|---|
| upper row | xcsp1 | xcsn1 | xcfp | xcsn2 | xcsp2 |
| lower row | xcsp3 | xcsn3 | xcfn | xcsn4 | xcsp4 |

Each side's four Cs units have their centroid on the array's centre, and the two Cf units are
mirror images about it, so a linear gradient changes the two sides' Cs/Cf by equal and opposite
amounts and cancels in the differential gain. The top plate (PLUS, the first terminal) of every
unit is on its summing node.

- sump runs on TopMetal2 along the upper ring row, over grounded dummies, and drops into xcsp1,
  xcfp and xcsp2 1.1 um inside their upper edge. Straps over xcsp1 and xcsp2 reach xcsp3 and
  xcsp4. sumn is the mirror image along the lower ring row, with straps over xcsn3 and xcsn4 up
  to xcsn1 and xcsn2. Both routes start at the centre of column 0 and end at the summing column
  on the right, so they have equal length, and neither passes over a top plate of the other side.
- The dummies' top plates are tied to the ring's TopMetal1 only along the ring's outer edge, so no
  grounded TopMetal1 lies beside an active top plate. Both plates of every dummy are on vssa.
- The lower plates are joined by Metal4 buses under their own row (plp, pln and the row's Cf
  plate), which leave the array to the left trunks.
- The summing-node switches (xsp, xspq and xsn, xsnq) sit in two small blocks at the array's
  right edge, each on its own side of the array's middle. The summing column between them and the
  array carries sump and sumn only, with no trunk beside it. The clock tracks p1e and p1eb of
  these blocks run to the right, away from that column. The PMOS partners xspq and xsnq, their
  NWell ties and the p1eb track were later removed (doc/notes/noise-top-of-the-supply.md), and
  each block now holds its NMOS switch over a substrate tie.
- The input gates, zero gate, zero latch and its drivers and the voutp reset gates form the P-side
  band above the array, an NMOS segment and a PMOS segment side by side, each over its own tie.
  The N-side band below the array holds the vinn input gates, the plate short, the voutn reset
  gates and the output bridge, with xdc in a row of its own under it.
- The reset gates and the bridge have staggered contacts. Each source strip keeps its Metal1 and
  contacts on the lower part of the finger and each drain strip on the upper part, so the
  outputs' strips do not face each other or vcm's (doc/notes/drawn-sampler-edges.md).

## Summing-node capacitance

Extracted wiring capacitance of each summing node (`signoff extract signoff/core.toml sampler`,
the `Cw` lines of `build/extracted/sampler.spice`), in fF. The cap_cmim units themselves are not
included.

| Net | sump | sumn |
|---|---|---|
| vssa | 15.66 | 14.59 |
| the other summing node | 4.75 | 4.75 |
| own Cs lower plates | 4.39 | 4.52 |
| own switch return (vcmip, vcmin) | 1.45 | 1.93 |
| own Cf lower plate | 1.06 | 1.19 |
| other side's Cs lower plates (cross) | 0.45 | 0.43 |
| other side's Cf lower plate | 0.08 | 0.17 |
| vdda | 0.35 | 0.20 |
| p1e, p1eb | 0.20, 0.20 | 0.19, 0.21 |
| total | 28.59 | 28.21 |

About half of the vssa part is the TopMetal2 route over the ring. The kit's extraction rules give
TopMetal2 37 aF per um of edge to the Metal5 below, and each route is about 80 um long. The
coupling between the summing nodes comes from the top plates of neighbouring units of the two
sides, seven edges across the 1.6 um gaps. The own-plate parts are fringes of each unit's top
plate onto its own lower plate, alike for Cs and Cf units, so they leave Cs/Cf almost unchanged.
The clock lines p1e and p1eb only cross the summing nodes at the switches, 0.4 fF in all a side.

The schematic carried a 10 fF estimate on each summing node (xwsp, xwsn), which is now removed with
the other wire and bottom-plate estimates of the sampler.

## Block row

`sampler_gain` in `signoff/core.toml` (bench `benches/sampler_gain.sp`) holds the sampler alone,
extracted, with every switch off. Bench-only ideal amplifiers of gain 10^6 drive voutp and voutn
so that sump and sumn stay at vcmi, with 10 Gohm paths for the DC level. The plates start at
vcore -/+ 37.5 mV, as sampled in phi1 at full scale, and are stepped to their mean, as the plate
short does in phi2. The figure is -Delta(voutp - voutn) / Delta(plp - pln) read from the run.

The limit is the project's own, 3.996 to 4.004 (0.1 % of 4). The gain row allows 0.5 %, and the
budget's lines add up to 0.359 % (0.43 % allocated), so about 0.14 % is free. The drawn sampler's
wiring takes at most 0.1 % of it and leaves 0.04 % for the wiring of the top level. On one side, a
cross capacitance Cx from the other side's plate lowers the side's gain by Cx/Cs (0.1 % per fF),
and a capacitance Cy from the other side's output raises it by Cy/Cf (0.4 % per fF). The row reads
the mean of the two sides. It runs without mismatch, which the Cs/Cf line of the budget covers.

`signoff run signoff/core.toml --only drc,lvs,pex,spec`, extracted:

| Corner | sampler_gain |
|---|---|
| tt | 3.999954 |
| ss_hot | 3.999956 |
| ff_cold | 3.999950 |

## Area, DRC and LVS

The same run gave:

| Figure | Value |
|---|---|
| cell (sampler.area_um2) | 14,055 um2 (114.64 by 122.61 um) |
| transistors, PCell outlines | 1,737 um2, of which xdc 520 um2 of gate |
| MIM, active units | 1,664 um2 |
| MIM, dummies | 1,331 um2 |
| extracted wiring (sampler.wiring_fF) | 766.8 fF |

DRC is clean in the kit's deck and LVS matches. The 18 dummies are extracted as cap_cmim units with
both plates on vssa, which LVS drops as shorted, and which `layout/merge_fingers.py` writes into
`build/merged/sampler.spice` as they are, with the ten active units each as its own instance.
`signoff sim signoff/wattsense.toml layout_rules --corner tt` (the four drawn cells) reads
lu_b_max_um = 12.91, 0 wide-space violations and 8 pairs checked.

## Planted fault

`tests/faults/sampler_sum_strap.patch` adds a Metal4 strap, tied to the sump trunk, under the upper
row of the array, where it passes beneath both sides' lower plates and xcfp's. In a copy of the
project with the patch applied (`python3 layout/sampler.py`, `signoff extract signoff/core.toml
sampler`, `signoff sim signoff/core.toml sampler_gain --corner tt,ss_hot,ff_cold`), sump gains
4.3 fF to plp, 3.9 fF to pln and 4.0 fF to voutp, and the row reads 3.96936 (tt), 3.97208 (ss_hot) and
3.96605 (ff_cold), outside the limit at every corner.

Moving xcfp to the array's edge (swapping it with xcsp1) is not caught: the same run reads
3.99822, 3.99839 and 3.99803. The simulation has no gradient, so only the changed wiring moves
the gain, by 0.05 %.

## The front end with the drawn sampler

`signoff sim signoff/wattsense.toml BENCH --corner CORNER --samples 0`, with the extracted core and
sampler and every other block as its schematic. The schematic column is the same run in a copy of
the project with the committed schematic sampler (its wire estimates in place) and no layout key
for it. The last column is the README's figure from the CI run on b5c5115, before the zero-input
mode. The column "staggered" is the drawn sampler with the staggered reset gates, 380 um PMOS
reset gates and a 400 um bridge (doc/notes/drawn-sampler-edges.md), after the zero latch was
held in normal mode in the benches' operating points, where gain_phi2 reads 4.

| Figure | Corner | schematic sampler | drawn sampler | staggered | b5c5115 |
|---|---|---|---|---|---|
| gain.gain_error_pct, no mismatch | tt | -0.0762 | -0.0833 | -0.0840 | |
| gain.first_ocm_mv | tt | -8.82 | -25.17 | -29.21 | |
| settling.t_settle_ns | tt | 29.96 | 32.45 | 31.30 | 30.2 |
| settling.t_settle_ns | ss_hot | 37.95 | 47.0 (first step never settles, the others 39.73 and 40.62) | 39.49 (the steps 38.45 and 39.49) | 37.9 |
| noise.vn_in_uv | tt | 178.77 (phi1 160.60, phi2 78.53, gain_phi2 3.9993) | 157.73 (phi1 157.70, phi2 2.72, gain_phi2 113.7) | 138.06 (phi1 113.82, phi2 78.13, gain_phi2 3.999) | 138.1 |
| noise.vn_in_uv, ff_cold at 1.08 V and 105 C | crossing | no figure, operating point 22.3 mV off the transient (phi1 179.66, gain_phi2 171.4) | 178.00 (phi1 177.98, gain_phi2 149.8) | 167.14 (phi1 141.61, gain_phi2 3.997) | 167.0 |
| vcm.vcm_kick_mv | tt | 12.23 | 28.98 | 11.96 | 12.1 |
| vcm.vcm_kick_mv | ss_hot | 11.15 | 26.10 | 12.11 | |
| vcm.vcm_kick_mv | ff_cold | 14.91 | 30.96 | 14.39 | 13.6 |
| offset.vos_mv, no mismatch | tt | -0.096 | -0.048 | -0.044 | |

## Attempts

1. First cut: the summing-node switches in the bands above and below the array, sump and sumn on
   TopMetal2 along their own rows over the other side's top plates, the ring with one TopMetal1
   frame beside the active top plates, plates 1.2 um apart. DRC found 8 places of M1.d (Metal1
   area) at the 0.3 um keepers of the zero latch, whose diffusion pads were 0.084 um2. Each such
   column now has a Metal1 pad of 0.29 by 0.365 um. LVS matched. sump carried 47.0 fF of wiring
   (vssa 20.4, vcmip 9.8, sumn 7.6, p1e and p1eb 2.6), the cell was 17,896 um2 and the block row
   read 3.9998 at tt. The summing trunk ran 60 um beside vcmip, the routes coupled to the other
   side's top plates, and the frame lay 1.95 um from every outer top plate.
2. The switches moved beside the array with the summing column to themselves, the routes moved
   along the ring rows, and the dummies were tied on the ring's outer edge: sump 29.0 fF (vssa 15.5,
   sumn 5.4, vcmip 1.45, p1e and p1eb 0.4), 18,397 um2. Widening the active plates' Metal5 by
   0.3 um was tried and dropped: vssa fell to 15.1 fF, but the cross capacitance to pln rose from
   0.53 to 0.80 fF.
3. The NMOS and PMOS devices of each side were set side by side in one band, which took the cell to
   13,626 um2. The block row read 4.000055 (tt), 4.000048 (ss_hot) and 4.000062 (ff_cold), but
   sump had 0.53 fF to pln, above the 0.5 fF a side.
4. Plates 1.6 um apart (the drawing above): 0.45 and 0.43 fF of cross capacitance, 14,055 um2.
   At 2.0 um the cross capacitance fell to 0.38 and 0.40 fF for 14,490 um2, which the row does not
   need.

## Open

- vcm_kick and settling, missed with the sampler as first drawn, are met since the reset gates
  and the bridge were drawn with staggered contacts and resized (doc/notes/drawn-sampler-edges.md).
  On the drawing the finger count does not move the kick, and settling followed the 52.8 fF
  between the outputs and the 55 fF from each output to vcm in the devices' Metal1.
- The first step at ss_hot never settles: in the first phi1 the zero latch sits at its metastable
  point from the operating point (zl at 0.470 V, gib at 1.02 V), so xinpp stays off and plp keeps
  0.94 V while pln follows vinn at 0.70 V. The same metastable point holds in the noise bench's
  held phi1 on the schematic sampler at tt (zl and zlb at 0.511 V, gib and gzb at 1.139 V), which
  leaves plp without its input gate. It is the likely cause of the phi1 term of 160.6 uV (113.6 uV
  before the zero-input mode), though no run has separated it. In held phi2 the bench divides the
  output by the plates' difference across the closed plate short, and that ratio (gain_phi2)
  reads 113.7 at tt with the drawn sampler and 171.4 at the crossing with its schematic, in place
  of 4. Its cause was not separated either. The noise figures of both columns above are therefore
  not valid, and the zero latch needs a defined state at the operating point before the noise
  rows can be read.
