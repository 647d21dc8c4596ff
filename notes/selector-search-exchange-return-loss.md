# Exchanged selector widths spend the return-loss allowance

## Failure

The first trial of the second selector search exchanged the input and
output widths of the -18 and -24 dB paths. On the transistors it gave
+28.96 and +27.34 dBm at -18 and -24 dB at slow_hot, but return loss fell
to 11.01 dB there against 11.235 dB before (sparam bench, extracted core).
The search holds return loss within 0.2 dB of the design before it at every
corner, and the model predicted 11.00 dB at slow_hot and a fall of 0.22 to
0.23 dB at every corner, so the search rejected the trial.

## Cause

In the through state, the worst state for return loss, the input switches
of the four Pi paths are off and hang their capacitance on RFIN. The trial
added 79 um of input switch width (40 um on each of the two paths) and took
nothing away, while the -12 dB input switch stayed 1.68 times its width
before the first search, where it gave about 1 dB more IIP3 than the other
states needed.

## Fix

The -12 dB input switch was narrowed to 1.10 times its original width and
the width it gave up went to the -6, -18 and -24 dB input switches
(doc/selector_search_states.txt). The lowest predicted IIP3 over the four
states and five corners then rose to +28.97 dBm with return loss at slow_hot
predicted at 11.08 dB.
