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
