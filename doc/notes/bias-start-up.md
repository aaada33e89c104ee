# Bias start-up

## Failure

The startup bench at tt (`signoff sim signoff/wattsense.toml startup --corner tt`) found no
wake-up in 35 cycles after pd was released. Every sample read -5.3 mV for a 150 mV target, with
the output common mode 77 mV below vcm. The bench reported a failure rather than a wake-up count
because each sample is judged against 4 times the applied input.

## Cause

vbnc is made by a diode fed from the vbp source replica, and vbp and vbpc are made by branches
whose cascodes take vbnc. Powered down, vbnc is clamped to ground and vbp and vbpc to vdda, which
is a second stable state with no current in any branch. The reference current then had no path
and pulled ibias and vbn above vdda. A bias block run alone with a 200 ns power-down started,
so the dead state only showed in the whole circuit.

## Fix

A start-up inverter senses vbnc. While vbnc is below about 0.35 V it turns on two weak
pull-downs on vbp and vbpc, which start the source replicas and so the vbnc branch. Once vbnc runs
at 0.47 V or more the inverter holds the pull-downs off, with under 1 uA in its long-channel load. The
inverter is held off while pd is high.
