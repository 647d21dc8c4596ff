# Untrimmed steps moved by the first selector search

## Failure

The first search's best design (commit b6016b0) raised IIP3 at -12 dB to
+31.88 dBm or more at every corner on the transistors, but its function
bench gave a largest step deviation of 0.671 dB at tt, against the 0.5 dB of
the function_tt row, and 0.904 dB at fast_hot_low. At fast_hot_low the
steps were -6.840, -11.676, -18.904 and -24.895 dB, so every step but -12 dB
lay near the top of the trim range (about -0.77 to +0.64 dB at -12 dB).

## Cause

The search held the step drift (a step's change from its own process at
27 C and 1.2 V) but not the step itself. It narrowed the input switches of
the -6, -18 and -24 dB paths to about 0.55 of their width, which added 5 to
7 ohm to each of those paths, and it widened the -12 dB input switch, which
took resistance out of that path. The branches were sized for the old
selector resistances, so the steps moved by up to 0.9 dB.

## Fix

Each path's output switch now keeps the path's sum of on-resistance, so a
narrower input switch gets a wider output switch and the branch still sees
the resistance it was sized for. The search also holds every untrimmed step
at tt within 0.10 dB of the design before the search, which limits the
-12 dB branch's fy to 0.15 (0.16 moved the -12 dB step by 0.145 dB in the
model).
