# Implant slivers between parallel rppd strips

## Failure

The first drawing of att_core, with rppd strips placed 0.4 um apart body to
body, gave 3900 pSD.b and 1344 EXTB.b errors in the kit's KLayout deck (run by
hand with run_drc.py, maximal rule set, density off). Every gap between two
strips of a row was flagged.

## Cause

The rppd PCell draws pSD 0.18 um and EXTBlock 0.20 um beyond its body. At a
0.4 um gap the two EXTBlock shapes only touch, and the pSD shapes leave a
0.04 um slit, far under the 0.31 um spacing of both layers.

## Fix

layout/att_core.py draws one pSD and one EXTBlock box over each whole row,
dummies included, so the implants of a row are one shape. The strips keep
their 0.4 um gap. The deck then reported no error.
