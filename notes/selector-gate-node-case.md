# Selector gates shorted past their rhigh

## Failure

In the first top-level S-parameter run (sparam bench, tt, schematic) the
-24 dB step read 24.71 dB at 1 GHz against 24.00 dB at 0.1 GHz, and 25.45 dB
at 2.2 GHz. The -18 dB step was off by 0.30 dB at 1 GHz. The function bench missed its typical-corner row by the
same 0.7 dB. The Pi branches alone, between resistive ports, were flat to
0.01 dB.

## Cause

The selector named each switch's inner gate node g0 to g24 and its ports G0 to
G24. ngspice folds node names to lower case, so each rhigh had both ends on one
net and every selector gate was tied straight to its buffer output. The on
switches were not bootstrapped, so v_gs carried the RF swing and the
capacitance from channel to gate went to a driven node.

## Fix

Inner gate nodes are now gate0 to gate24. Every cell was scanned for an inner
node that matches a port name in any case, and none is left. After the fix
every step is within 0.03 dB of nominal at 1 GHz and through loss at 2.5 GHz
fell from 2.28 to 1.62 dB (``signoff sim`` of the sparam bench at tt before
and after the fix, schematic).
