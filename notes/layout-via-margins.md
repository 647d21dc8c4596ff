# TopVia1 at the edge of its Metal5 pad

## Failure

After the port buses were moved to TopMetal1, signoff's DRC of att_core
failed TV1.c (Metal5 enclosure of TopVia1, 0.1 um) at four places on the
risers from the strip heads to the bus.

## Cause

The via arrays were centred in their pads and then put on the 5 nm grid. A
pad exactly one via plus twice the enclosure high (0.62 um for one TopVia1)
left no room, so the snap moved a via 2.5 nm over the edge.

## Fix

Every via array is fitted with 5 nm more than the kit's enclosure on each
side, and the riser pads are at least 0.64 um. DRC passed again
(`signoff run signoff/eldstep_core.toml --only drc,lvs,pex -j 1 --out build/core_layout`).
