# T decoder hangs the co-simulation

The first function and settle runs of eldstep_t never finished: ngspice sat
at full load in the Icarus shim's step function for 30 minutes without
advancing 2 ns, while the static benches of the same circuit ran in a
minute.

Cause: the shim keeps each Verilog port's value in one 32-bit word and walks
an output port's changed bits with a mask of 1 << (bits - 1). The first
wrapper had one input port of 33 bits and one output port of 44 bits, so
the mask shift overflowed and the loop over the changed bits never ended.
The Pi decoder's wrapper (21 and 25 bits) is within the word.

Fix: rtl/eldstep_t_cosim.sv has two input ports (clock, reset and code; the
trim inputs) and two output ports (series and shunt enables; trim gates), each
no wider than 32 bits. The SPICE vectors keep the same net order, port by
port from the most significant bit.
