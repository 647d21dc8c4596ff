# Step drift when every off path's selectors are narrowed

## Failure

The first grid of the selector search narrowed both the input and the output
switch of the -6, -18 and -24 dB paths to 0.7 of their width, to take their
nonlinear off capacitance off RFIN and RFOUT. The model then gave a step
drift of 0.171 dB at slow_hot, over the 0.15 dB budget, in every design of
the grid that did so (doc/selector_search_first.txt, section 2).

## Cause

A step is measured against the through path. Each path's selector switches
were sized with their branch so that the step does not move to first order
when every on-resistance scales with temperature and supply. Narrowing both
switches of a path raises its share of on-resistance, and the scaling at
slow_hot (about 1.45 times) then moves the step.

## Fix

The first search narrowed the input switches alone, which kept the drift
within the budget but moved the untrimmed steps (see the note on the step
shift). The adopted sizing keeps each path's sum of on-resistance, which
holds both the step and its drift as the sizing table put them.
