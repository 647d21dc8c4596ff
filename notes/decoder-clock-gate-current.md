# Decoder current over its budget with the clock gated

## Failure

With the decoder as the kit's standard cells at transistor level, a static
code, reset released and the 50 MHz clock running, the decoder's supply
drew 0.65 to 0.66 uA in every state (iddq bench at tt, 45 fF on the clock
net). The first budget for the decoder with its clock gated was 0.5 uA. The whole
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
figure stays inside the row by a factor of 2.9. The decoder's budget is
0.7 uA, since the gate alone drew 0.634 uA at 50 MHz in the run above, and
the macro keeps 0.5 uA.

A flop on the free-running clock would add about 1.3 uA and take the total
past 2 uA, so every flop sits behind the gate. The synthesised decoder
(build/decoder/eldstep_dec.spice from `make decoder`) has one
sg13g2_lgcp_1, whose CLK is the clk port and whose GCLK is the only clock of
its 15 sg13g2_dfrbpq_1 flops. They are listed below.

| flops | count | clock | reset |
|-------|-------|-------|-------|
| reset synchroniser (reset_meta, reset_sync_n) | 2 | GCLK | rst_n |
| path | 3 | GCLK | reset_sync_n |
| breaking | 1 | GCLK | reset_sync_n |
| series enables en | 5 | GCLK | reset_sync_n |
| shunt enables sh | 4 | GCLK | reset_sync_n |

The gate's enable is held high while rst_n is low, so the synchroniser is
clocked through the release. flow_clock_gate_direct checks the routed
decoder for any cell between the clk port and the gate.
