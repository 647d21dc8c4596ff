# Other states lose IIP3 after the selector search

## Failure

After the selectors were resized for the -12 dB state, `make states` at
commit c873686 gave lower IIP3 in every other state than the same run on
the design before the search (commit a86eea7). At slow_hot the -24 dB state
fell from +25.13 to +23.89 dBm, the -18 dB state from +26.63 to +25.00 dBm
and the -6 dB state from +28.46 to +27.18 dBm. The through state moved by
0.2 dB. Every state stays above the specification's +20 dBm, which applies
to the -12 dB state alone.

## Cause

The cause was not isolated by a run, and the core was redrawn between the
two runs as well. The likely cause is the search itself. It ranked designs by
the -12 dB IIP3 only, and it narrowed the input switches of the -6, -18 and
-24 dB paths to 0.81 times their width to take their off capacitance off
RFIN, with their output switches widened to keep each path's
on-resistance. When one of those paths is on, its narrower input
switch carries the whole input current, so its own IM3 should rise.

## Fix

None adopted yet. The states table in doc/states_table.txt and section 6 of
the datasheet give every state's figure. A later search should maximise the
minimum IIP3 over every state, not the -12 dB state alone.
