# Noise estimate of the summing-node charge

## Failure

The first noise deck took the differential noise voltage of the summing nodes in phi1 and
multiplied it by 1.45, the ratio of the summing-node capacitance to Cs. It read 196 uV for this
term at tt, against about 110 uV expected from kT C / Cs^2.

## Cause

The quantity that phi2 transfers is the charge of the summing-node island when p1e opens. The
input plates are driven through the sense line and the input gates, and their noise moves the
summing-node voltage through Cs without changing that charge, so the scaled node voltage counted
it as well. ngspice also gave no noise at all until the rail source, which .noise names as its
input, was given an AC value.

## Fix

The deck now integrates the noise of a noiseless behavioural source that forms the island charge
over Cs, (Cs (vsum - vplate) + Cf (vsum - vout) + Cin vsum) / Cs for each side, with Cin 0.28 pF
for the pair gates and routing. The rail source gets acmag=1 before each .noise. On the schematic at tt
(`signoff sim signoff/wattsense.toml noise --corner tt`) the term reads 124 uV, and with the
125 uV of the amplify phase the total is 176 uV, above the specification's 170 uV.

## Status

With the first whole circuit the same bench read 159.3 uV at tt and 179.7 uV at ss_hot (CI run
of 2026-12-25, schematic). The note on the noise row carries the later attempts and the
figures of the lower-noise OTA.
