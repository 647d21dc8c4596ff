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

A second search ranked designs by the lowest IIP3 over the -6, -12, -18 and
-24 dB states at five corners (make selector-search-states,
doc/selector_search_states.txt). It widened the input switches of the -6,
-18 and -24 dB paths, narrowed that of the -12 dB path, and took the -24 dB
branch's fy from 0.1316 to 0.1416, so that its shunt switches also cancel
part of the selectors' IM3. The transistor figures are in section 9 of the
selector search document, and a row of the project's own now holds every
attenuating state at slow_hot to +26 dBm.
