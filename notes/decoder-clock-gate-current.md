# Decoder current over its budget with the clock gated

## Failure

With the decoder as the kit's standard cells at transistor level, a static
code, reset released and the 50 MHz clock running, the decoder's supply
drew 0.65 to 0.66 uA in every state (iddq bench at tt, 45 fF on the clock
net). The budget for the decoder with its clock gated is 0.5 uA. The whole
figure, macro and decoder, is 0.68 uA against the specification's 2 uA, so
the row is met.

## Cause

The clock gate itself (sg13g2_lgcp_1) keeps switching. Its clock inverters
and the clocked side of its latch toggle in every cycle behind the gate's
input, about 11 fF at 1.2 V and 50 MHz. The gate alone, with GATE low and
the same clock source and 45 fF, drew 0.634 uA, so the other cells of the
decoder add about 0.03 uA. The clock edge rate matters a little: with 30 fF
on the clock net the decoder drew 0.634 uA instead of 0.661 uA, which points
to short-circuit current in the gate's input inverter.

While rst_n is held low with the clock running, the gate stays open for the
reset synchroniser and the decoder draws 17.2 uA. That state is not
quiescent operation, and the specification's row does not cover it.

## Fix

None in the circuit. The kit has no smaller latch clock gate, and the
figure stays inside the row by a factor of 2.9. The budget split between
the macro (0.02 uA drawn) and the decoder is what must change.
