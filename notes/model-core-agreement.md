# Model of the -12 dB branch alone at fast_hot

## Failure

The model bench compares the model's IIP3 of the -12 dB Pi branch alone with
the transistors' (the core two-tone deck, extracted att_core). In the CI run
of commit 6b99aea the model read high at every corner, by 2.11 dB at tt,
2.65 dB at slow_cold and 4.00 dB at fast_hot, where the 3 dB row missed.

## First cause looked at: the floating gate's charge

Copies of the tt deck with parts of the branch made linear pointed at M1,
whose gate floats behind its rhigh. The gate charge of a switch in triode
carries a vds^2 term, which moves a floating gate and adds to M1's
third-order current through the vd vx term. The model now sweeps the gate
charge against vd, vc and vx (AC at each point of a grid) and puts its
second- and third-order part into the network. It moved the branch IIP3 by
0.12 dB at tt and 0.04 dB at fast_hot, far less than the 0.7 dB estimated
beforehand, so it was not the cause.

## Cause

The other paths' selector switches are off, with their gates behind rhigh at
VSS, and sit across the branch ports. Their far ends hang on the off branches,
so nearly the whole port voltage lies across them. At fast_hot their
subthreshold current is about 25 times that at tt and strongly nonlinear, and
the model carried off switches as charges only. Rerunning the fast_hot core
deck with every off gate at -0.3 V raised the transistors' IIP3 from 34.83 to
37.52 dBm. With only the selectors' off gates at -0.3 V it was 37.60 dBm, and
with only the trim and branch gates there it was 34.95 dBm.

A resistive 12 dB Pi with M1 and the two main shunt switches only (no off
switches, no strips) gave 41.46 dBm on transistors against 42.17 dBm from the
model at tt, and 43.70 against 43.56 dBm at fast_hot, so the switches' own
fits were not at fault.

## Fix

The model sweeps an off switch's DC current over a grid of vd, vc and the
gate's departure vx (each within +-60 mV, so that the fit gives the slopes at
the bias point) and its gate capacitances at zero bias. Each off switch gets
the subthreshold current's second- and third-order terms. A gate held at VSS
has vx = -vc, and a floating gate follows the channel midpoint by its
capacitive divider against the body and the wiring and rhigh load on its node.

Model bench after the fix (signoff sim of the model bench, one corner each,
on the working tree that became commit 3592f88, extracted att_core, selectors
and buffers schematic; the CI run of commit 811fd49 gave the same figures):

| corner    | transistors | model     | core agreement | macro agreement |
|-----------|-------------|-----------|----------------|-----------------|
| tt        | 36.19 dBm   | 38.14 dBm | 1.95 dB        | 0.84 dB         |
| slow_cold | 32.21 dBm   | 34.69 dBm | 2.47 dB        | 1.09 dB         |
| fast_hot  | 34.83 dBm   | 36.85 dBm | 2.02 dB        | 1.21 dB         |

The model still reads about 2 dB high on the branch alone. The remaining
part at tt is mostly M1 against the shunt switches (0.7 dB in the resistive
Pi above), magnified by the cancellation.
