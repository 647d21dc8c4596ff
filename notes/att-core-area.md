# att_core above its area target

## Failure

The first drawing with folded strip arrays measured 124.1 x 133.8 um
(16,604 um2) against the target of 15,000 um2, with DRC and LVS clean.

## Cause

Each of the four branch bands carried its six gate lines at a 1.1 um pitch
(0.5 um of Metal2 and 0.6 um of space), and the first line sat 1.2 um above
the gate resistor. That took 7.2 um of every band, from the gate resistor to
the top line, for wires that carry only the gate charge, while the shunt
columns above them were already packed.

## Fix

The attempts are listed below. Areas are the figure `att_core.area_um2` of
`signoff run signoff/eldstep_core.toml --only drc,lvs`, which passed on each.

| attempt | outline | area | change | bound |
|---|---|---|---|---|
| 1 | 124.1 x 133.8 um | 16,604 um2 | folded arrays, Metal1 links between heads, common-centroid trim sub-legs | band height set by the gate lines under the shunt columns |
| 2 | 124.1 x 119.9 um | 14,877 um2 | gate lines 0.32 um wide on a 0.6 um pitch, first line 0.4 um above the gate resistor | width and height set by the shunt columns and M1 |

The gate lines are held to the least Metal2 track of the script (0.32 um)
rather than the 0.5 um of the straps, because their only current is the
switch gate charge. The same span is now 3.7 um, and each band is 3.5 um
lower.

The outline of attempt 2 is bounded as follows. The width is set by three
bands within 0.2 um of each other: the -24 and -18 dB bands by their shunt
arrays (the -24 dB main sub-leg alone is five strips 4.525 um wide beside
fifteen trim unit columns), and the -6 dB band by its series halves, each seven
strips 4.955 um wide in three rows. The height of a band is its shunt column, from the
port strap through the array, the trim drain tracks, the trim switches and
the VSS strap down to the gate lines. In the -6 dB band M1 (97.6 um in 40
fingers, turned, 20.7 um tall) is within 0.7 um of that column, so a shorter
shunt column would not lower the band without moving M1.

## Check on the extraction

Both drawings were re-run on their extractions with the selectors and
buffers as schematics: `signoff sim signoff/eldstep.toml sparam --corner C`
and `signoff sim signoff/eldstep.toml iip3 --corner C --samples 0`, on a
checkout of commit a3490ad for the old drawing (109,969 um2) and on the tree
of commit 6ecb625 for attempt 2, whose top level carries the wire loads
recomputed from the new port positions. The old figures at tt, slow_cold and
slow_hot repeat those recorded for that commit within 0.01 dB. The table
below gives the return loss (worst state and trim code, 0.1 to 3 GHz), the
through loss at 2.5 GHz and the IIP3 at -12 dB.

| corner | return loss, old | return loss, new | through loss, old | through loss, new | IIP3, old | IIP3, new |
|---|---|---|---|---|---|---|
| tt | 11.99 dB | 12.19 dB | 1.631 dB | 1.613 dB | +32.62 dBm | +33.00 dBm |
| slow_cold | 11.64 dB | 11.81 dB | 1.830 dB | 1.812 dB | +28.71 dBm | +29.16 dBm |
| fast_hot | 12.10 dB | 12.30 dB | 1.674 dB | 1.657 dB | +32.19 dBm | +32.49 dBm |
| slow_hot | 11.19 dB | 11.34 dB | 2.111 dB | 2.093 dB | +27.61 dBm | +27.91 dBm |

No figure moves by more than 0.3 dB of return loss or 1 dB of IIP3. Most of
the gain in return loss comes from the shorter wires at the core's ports:
with the old wire loads the new core gave 12.02, 11.66, 12.13 and 11.21 dB.

The core bench (`signoff sim signoff/eldstep_core.toml core_iip3`, -12 dB
branch alone) gave +37.14 dBm at tt and +32.85 dBm at slow_hot on the new
extraction, against +36.19 and +31.97 dBm on the old. Its gain moved from
-12.08 to -11.99 dB at tt. The rise of 0.9 dB is inside the 1 dB allowed.
Its cause was not isolated. The new drawing has much less Metal2 in series
with the legs, which fits the higher gain.
