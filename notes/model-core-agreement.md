# Model of the -12 dB branch alone at fast_hot

## Failure

The model bench compares the model's IIP3 of the -12 dB Pi branch alone with
the transistors' (the core two-tone deck, extracted att_core). The model reads
high at every corner, by 2.11 dB at tt, 2.65 dB at slow_cold and 4.00 dB at
fast_hot, where the 3 dB row misses. The macro's IIP3 agrees within 0.99,
1.30 and 2.46 dB, and every untrimmed step within 0.008 dB.

## Cause

The branch alone has its IM3 from the cancellation residual of M1 against the
shunt switches, so a small error in M1's own IM3 becomes a large error in the
residual. Copies of the tt deck with the off selector switches removed and
one side of the cancellation made linear (switches replaced by resistors of
their on-resistance) gave:

| circuit at tt, no off selector switches | transistors | model |
|---|---|---|
| whole branch | 37.23 dBm | 40.40 dBm |
| M1 alone (shunt switches linear) | 34.16 dBm | 35.52 dBm |
| shunt switches alone (M1 linear) | 36.79 dBm | 36.88 dBm |

The shunt switches agree, and M1 alone reads 1.4 dB high. M1's body sits at
VSS while its gate follows the channel only through its gate capacitance
against its rhigh and the 6.3 fF of extracted wiring from g1_12 to VSS. With
an ideal bootstrap (gate held at the channel midpoint plus vdd by a source)
M1 alone in a Pi of ideal resistors read 37.82 dBm on transistors, and 37.22
dBm with its rhigh, against 37.82 dBm from the model. The body-effect terms
(vd vc and vd vc^2) and the gate departure terms (vd vx, vd vx^2, vd vc vx)
from the DC sweeps, with the gate node in the network, took most of the
wiring's effect into account but not all of it. The gate's capacitance to the
body with the channel moving was swept too and is 0.004 fF/um, too small to
matter. A tone spacing of 300 MHz moved the transistors' branch IIP3 by
0.07 dB, so the low-frequency products at the bootstrap corner are not the
cause.

## Fix

Not done. The next term to add is the floating gate's second-order charge:
in triode the gate charge carries a vds^2 / (12 Vov) term, which moves the
floating gate by about 0.14 vds^2 and, through vd vx, adds about 6 % to M1's
third-order current. By the residual above that is worth about 0.7 dB at tt.
It needs a swept gate charge against vds with the channel on, which the DC
sweeps cannot give. The model_core_agreement row stays listed as missed at
fast_hot until then.
