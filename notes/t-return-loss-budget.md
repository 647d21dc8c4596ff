# T variant's return loss under its budget at slow_hot

The make variant-t run of commit 520d46b gives 10.84 dB of return loss at
slow_hot, in the through state at 2.5 GHz, on the schematic with estimated
wire loads. That meets the 10 dB limit, but misses the plan's 11.0 dB budget
by 0.16 dB and the review's estimate of 11.42 dB by 0.58 dB.

Cause: not yet separated. The review's estimate was taken with ideal rppd and
gate resistors and no wire loads. The built variant has the kit's resistors
with their parasitics, 13.8 fF of estimated wire on each port, and 35 um more
of M2 on RFOUT, since the solver widens M2 of the 3 and 6 dB branches to null
their drift against the through path. No run has taken these one at a time.

Fix: none yet. The next steps are a sparam run at slow_hot without the
estimated port loads, to split the wire from the switches, and then a search
of M1's share in the 3 to 9 dB branches for the least port width at a bounded
drift. The item stands in signoff/pending under eldstep_t.
