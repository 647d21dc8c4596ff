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

Not fixed yet. `joined = ["VSS"]` on att_core in the check's configurations
did not tie the pieces: the RC run with it gave the same steps, and a DC
operating point of the RC netlist alone put the source of XMSi_12 at 41 mV
with 0.1 V on I12. The shared resistance of each branch was computed from the
drawn metal instead (no metal is common to the input and output returns, so
0 ohm). Either the VSS pieces get joined in the netlist that is simulated, or
the drawing gets one VSS pin shape that the straps meet.
