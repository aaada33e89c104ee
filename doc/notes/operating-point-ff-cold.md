# Operating point at the start of the transient benches

## Failure

In the gain bench at ff_cold, 2 of the 30 fixed-seed runs (seeds 7 and 8) stopped before the
transient with "Transient op failed, timestep too small" after dynamic gmin stepping, true gmin
stepping and source stepping had all failed. The row then had no figure.

## Cause

The starting point has phi1 and preset high, the bias start-up inverter and both booster loops
active. With the fast corner's low thresholds the Newton iteration of some mismatch draws did
not reach it. The first remedy, 100 gmin steps (`gminsteps=100`), mended those two seeds but
replaced ngspice's dynamic gmin stepping with the older fixed stepping, which then failed the
nominal staircase at ss_cold and every seed of an offset run. Node sets for the bias lines
mended some cases and not others, and `itl1=400` or `gmin=1e-15` did not help.

## Fix

The configuration's ngspice options add a 1 Tohm shunt from every node to ground
(`rshunt=1e12`), and seeds 7 and 8 at ff_cold then find their operating point. The shunt also
lands on the internal nodes of each device. A first value of 100 Gohm drew 0.5 nA from each
summing node through the eight gates of the input pair, which pulled the node 58 mV below its
tie in the amplify-phase noise deck and voided the figure. At 1 Tohm that draw is 100 times
smaller.
