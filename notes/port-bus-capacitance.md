# Port capacitance of the first drawing

## Failure

The first DRC- and LVS-clean drawing of att_core ran its port buses on
Metal2, 10 um wide for the 20 mA peak of a +10 dBm signal at 2 mA/um. The
capacitance-only extraction gave 53 to 75 fF on each port net (75 fF on I6 and
O6) against the 8 fF that the schematic had estimated, which costs return loss
at the input and output selectors.

## Cause

A 10 um Metal2 bus over the substrate, about 100 to 250 um long, is most of
that capacitance. The width is set by the current density of Metal2.

## Fix

The port buses moved to TopMetal1 (15 mA/um, so 2 um carries the current)
with a via stack from each strip head. The same extraction then gave 35 to
53 fF a port (53 fF on I6 and O6, 35 fF on I24 and O24) and 3363 fF of wiring
in all, from 3508 fF (3457 fF once every sub-leg track ran over its whole
bank of switches). The rest is mostly the strip heads, their risers and the
wide sub-leg and series tracks on Metal2.
