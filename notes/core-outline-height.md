# Core outline read from the wrong corner

## Failure

The top level gave att_core's outline as 124.1 x 119.9 um and the port
heights as 29.4, 59.2, 89.2 and 119.1 um, while the drawing is 124.1 x
119.6 um.

## Cause

The drawing's lower left corner is at (-0.03, 0.3) um, not at the origin.
The height was taken as the top edge's coordinate, and three of the four
port heights were read from the origin rather than from the lower edge.

## Fix

The outline, the port positions and the wire loads of the top level are
read again from the labels of the drawing, measured from its lower left
corner: I ports at 29.4, 59.0, 88.9 and 118.8 um, O straps ending at 123.9,
116.7, 124.1 and 123.9 um. Two loads moved by 0.1 fF (P18 to 2.1 fF, Q12 to
2.8 fF).

The -24 dB branch at fy 0.1416 (selector search over every state) widened
its shunt arrays, and the drawing became 124.6 x 119.5 um with the I ports
at 29.4, 59.0, 89.0 and 118.7 um and the O straps ending at 123.9, 116.7,
124.1 and 124.6 um. The top level's loads were read again from it: Q6 to
4.8 fF, Q18 to 2.2 fF and the through wire to 12.5 fF, the others unchanged.
