# Decoder outputs unknown when reset is low from time zero

## Failure

In an Icarus run of the decoder, rst_n was declared with an initial value of 0 and the clock was stopped. Every en, sh and trim gate output stayed unknown, although reset was low.

## Cause

The registers have an asynchronous reset on the falling edge of rst_n. A variable initialised to 0 in its declaration has no transition at time zero, so the reset event never fires. The design is not at fault. In ngspice the d_cosim interface writes 0 to every input at the start, which is a transition from z, and the outputs come up in the -24 dB reset state.

## Fix

Testbenches drive rst_n to 0 from an initial block (a transition from x at time zero), never from a declaration initialiser. A reset test that also checks for unknown outputs then catches the case where no reset edge reaches the registers.
