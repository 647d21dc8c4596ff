# Trim drain of the 3 dB branch shorted to its own gate

## Failure

The first sparam run of eldstep_t at tt (schematic) gave the 3 dB state a
non-monotonic trim. Against 3 dB, code 0 read -0.38 dB, code 8 -0.69 dB and
code 15 -0.05 dB at 1 GHz, while every other branch sat within 0.05 dB at
code 8 and moved about 0.75 dB down and 0.57 dB up at codes 0 and 15. The
static inputs were right: the trim gates of the 3 dB copy read 1.2 V exactly
on the bits of its code.

## Cause

In att_t the drain of trim switch k of branch n was named t{k}_{n}. For
bit 3 of the 3 dB branch that is t3_3, and SPICE node names ignore case, so
it was the gate port T3_3. The switch's drain sat on its own gate, and the
gate buffer pulled the end of the sub-leg to 1.2 V whenever the bit was set.

## Fix

The trim drains are named td{n}_{k} (branch first, as in the port names),
and the strips and switches XRT{n}_{k} and XMT{n}_{k}. A check over the
netlist found no other internal node equal to a port when case is ignored.
The rerun gives the 3 dB state -0.77, -0.02 and +0.58 dB at codes 0, 8 and
15, in line with the other branches (sparam at tt, run folder
build/runs/sparam_tt).
