# Shunt legs left without ground in the RC extraction

## Failure

The first RC run of `make rc-check` gave steps of -5.5 dB for the -24 dB
state, -4.9 dB for -12 dB and -5.3 dB for -18 dB, while the capacitance-only
run of the same drawing read -24.08, -12.08 and -18.09 dB (function bench at
tt, both on extracted att_core).

## Cause

Each shunt leg returns on its own TopMetal1 strap to its own VSS pin, so the
drawing holds eight VSS pieces that share no metal. The capacitance-only
extraction joins them through the substrate, which it treats as one node. The
RC extraction gives the substrate paths between the ptaps resistances of
1 to 7 Gohm, and only one piece is the VSS port, so seven legs floated.

## Fix

None in the drawing, which is right as it stands. `joined = ["VSS"]` on
att_core in the check's configurations did not tie the pieces: the RC run
with it gave the same steps, and a DC operating point of the RC netlist alone
put the source of XMSi_12 at 41 mV with 0.1 V on I12. The RC comparison stays
open in signoff/pending as a matter of the tool. In its place `make
vss-return` (layout/vss_return.py) connects the drawn metal from Metal1 to
TopMetal1 without the substrate and finds one VSS net a shunt leg, eight in
all, so no metal but the pins is common to the input and output returns of a
branch and the shared resistance is 0 ohm against the 0.02 ohm allowed.
