# Planted trim swap left a switch open

## Failure

The first run of the planted layout fault att_core_trim_swap (trim switches 1
and 2 of the input shunt leg of the -12 dB branch wired to each other's
track) failed LVS, as it should, but for the wrong reason: the layout had one
net more than the schematic, an open drain of a trim switch.

## Cause

Each sub-leg track ran only over its own strips and its own switch. The track
of sub-leg 2 did not reach the drain of switch 1, so the swapped Metal3 riser
ended in the air, and the fault was an open rather than an interchange.

## Fix

Every sub-leg track of a shunt leg now runs over the whole bank of switches,
as a designer would draw a bank. The same fault then fails LVS with the two
chains interchanged (signoff reports XRTi1_12 and XRTi2_12 with each other's
widths), and the clean drawing still passes DRC and LVS.
