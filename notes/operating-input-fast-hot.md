# Maximum operating input set at fast_hot, not slow_hot

## Failure

The maximum operating input was to be the lowest input 0.1 dB compression
point over the states at slow_hot, where every switch has its highest
on-resistance: +4.17 dBm in the through state there. The p1db bench at
fast_hot (ff, 85 C, 1.32 V) gives the through state a P0.1dB of +1.77 dBm,
and the -6 and -12 dB states +4.02 and +4.19 dBm (make states at commit
0e928da, att_core extracted, selectors schematic). A rating of +4 dBm would
not hold at that corner.

## Cause

At fast_hot the through state's gain falls slowly from 0 dBm on (0.04 dB at
0 dBm, 0.11 dB at +2 dBm, 0.28 dB at +4 dBm), while at slow_hot it holds to
+2 dBm and then falls steeply. The soft onset at fast_hot points at the off
switches of the other four paths on RFIN, whose low threshold at ff and
85 C lets them conduct on the negative half of the swing. This was not
separated further.

## Fix

The maximum operating input is the lowest P0.1dB over every state and corner
in the states table, rounded down: +1 dBm. The row operating_input_through
holds the through state's P0.1dB at or above it at both slow_hot and
fast_hot. +10 dBm stays the absolute maximum rating.
