# NWell tie reach in the drawn boosters

## Failure

The PDK's DRC deck, run by `signoff run signoff/core.toml --only drc,lvs`, found 7 places in
boost_n where P+ active inside an NWell lies more than 20 um from an NWell tie (LU.a).

## Cause

The ntap row stood above the PMOS row. The channel above that row holds one Metal4 track for
each of its nets at 1.0 um pitch, so the far edge of the 10 um tail transistor ended up more
than 20 um from the tie.

## Fix

Every ntap row now lies directly below the PMOS row that it serves, where the channel between
them carries only the tie's own net. The OTA's vdda well, which holds two PMOS rows, has one
ntap row under each.

## Status

Fixed. DRC is clean on all three cells.
