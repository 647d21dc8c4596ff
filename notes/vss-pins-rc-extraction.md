# Shunt legs left without ground in the RC extraction

## Failure

The first RC run of `make rc-check` gave steps of -5.5 dB for the -24 dB
state, -4.9 dB for -12 dB and -5.3 dB for -18 dB, while the capacitance-only
run of the same drawing read -24.08, -12.08 and -18.09 dB (function bench at
tt, both on extracted att_core).

## Cause

Each shunt leg returns on its own TopMetal1 strap to its own VSS pin, so the
drawing holds eight VSS pieces that share no metal. Magic extracted what was
drawn. It joins the pieces only through its substrate network of ptaps, and
only the piece holding the VSS port label is the port, so the other legs hang
from it through substrate resistance. A nodal solve of the RC netlist gave
4.9 to 919 ohm from the legs to the port on the earlier drawing and 0.9 to
621 ohm on the drawing of commit 9367603 (doc/rc_check.rst). The first
version of this note gave 1 to 7 Gohm, which was wrong.

## Fix

None in the drawing, which is right as it stands. `joined = ["VSS"]` on
att_core in the check's configurations does not tie the pieces. The RC
comparison waits for the drawn macro, whose VSS star joins the eight returns
in metal, and stands in signoff/pending as a part not built yet. In its
place `make vss-return` (layout/vss_return.py) connects the drawn metal from
Metal1 to TopMetal1 without the substrate and finds one VSS net a shunt leg,
eight in all, so no metal but the pins is common to the input and output
returns of a branch and the shared resistance is 0 ohm against the 0.02 ohm
allowed.

## Later drawing

The shunt returns are now split into one VSSI or VSSO strap a leg, and the
body taps sit on their own VSS metal (note "Split returns joined through the
substrate"). `make vss-return` counts four VSSI straps, four VSSO straps and
eight VSS tap nets, with no metal net shared between two of them. The RC
comparison was not run on this drawing.
