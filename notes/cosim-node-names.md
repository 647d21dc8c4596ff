# Decoder outputs merged with the macro's inputs

## Failure

In the first co-simulation of the decoder, with its dac bridges driving 2 kohm and a few fF, the enable node EN0 settled at 3.28 V with a 1.2 V supply.

## Cause

ngspice folds node names to lower case. The digital output of the d_cosim instance was called en0 and the analog node after its 2 kohm resistor EN0, so the two were one node, driven by the dac bridge and by the digital event solver at once.

## Fix

Every digital node in the decks carries the prefix d_ (d_en0, d_clk), and the dac bridge outputs end in s (en0s). The function and settle benches follow this, and no digital node shares a name with an analog one.
