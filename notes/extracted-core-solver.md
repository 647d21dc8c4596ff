# Function bench stalls on the extracted core

## Failure

`make rc-check` first ran the function bench at tt on the capacitance-only
and on the RC extraction of att_core. Both runs were stopped by signoff after
30 minutes without a result, where the same bench on the schematic takes
about 100 s.

## Cause

ngspice used its Sparse 1.3 solver (the log reads "Using SPARSE 1.3 as Direct
Linear Solver"). The extraction holds 4131 capacitors, 3243 of them between
two signal nets, and 376 transistor fingers, and Sparse spends nearly all the
time factoring that matrix. att_core alone, driven at I12 for 0.2 ns, took
52 s, 42 s of it in the factorisation. With `.options klu` the same deck took
0.33 s of analysis.

## Fix

layout/c_check.toml and layout/rc_check.toml set `[spice] options = "klu"`.
The benches of the macro will meet the same stall once att_core has its
layout key, so their configuration needs the same option (KLU is not for
`.noise`, which no eldstep bench runs on the extracted core).

KLU alone still left the function bench at about 14 minutes, because Magic
writes each of the 376 transistor fingers and 676 rppd strips as a device of
its own. `make extracted` merges fingers that share all four nets into one
device with ng and the summed junction areas and perimeters, and identical
strips between the same nets into one with m, and keeps every capacitor
(layout/merge_parallel.py). The bench then took under 5 minutes, and its steps
agreed with the unmerged extraction within 0.003 dB (signoff sim of the
function bench at tt on both netlists). Both sign-off configurations take the
merged netlist through their extracted key.
