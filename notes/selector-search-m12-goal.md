# -12 dB goal lost to the other states

## Failure

After the search over every attenuating state, the -12 dB state gives
+29.20 dBm at slow_hot on the transistors (signoff sim signoff/eldstep.toml
iip3 --corner slow_hot --samples 0, commit 0e928da), against the goal of
+31 dBm that it met before by 0.16 dB. The stretch row iip3_m12_goal is
missed there, and at slow_cold the state gives +30.76 dBm.

## Cause

Return loss at slow_hot was already within 0.25 dB of its 11.0 dB floor,
so the input switches of the four Pi paths share one budget of capacitance
on RFIN. The first search gave most of it to the -12 dB switch (1.68 times
its original width). The second search ranks designs by the lowest state,
and the grid showed that every width the -12 dB switch keeps above about
1.1 times is worth less to it than to the -6, -18 and -24 dB states, which
were 4 to 7 dB lower at slow_hot.

## Fix

None within the return-loss budget. The lowest attenuating state at slow_hot
rose from +23.89 to +28.45 dBm, and the -12 dB state is the best of the four
there. The goal stays printed as a stretch row and is listed in
signoff/pending. Raising it again needs more return-loss margin at slow_hot,
for example a narrower through path, which the search left as it was.
