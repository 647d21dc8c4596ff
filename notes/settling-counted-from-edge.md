# Settling counted from the sampling edge

## Failure

The settle bench reported 52.8 ns at slow_cold for the change from code 0 to
code 4 (CI run of commit a6f3a85, schematic). The output reached 0.1 dB of the
new level 70.8 ns after the code input moved, because the time was counted from
the decoder's first rising clock edge after the move, 18 ns later.

## Cause

settle_post.py started each settling time at the sampling edge computed from
the clock's timing, while the row counts from the code change. The code also
moved 2 ns after an edge in every case, so the decoder's wait for its next
edge was left out of every figure.

## Fix

The deck now records the three code inputs beside the output, and the post
script starts each time where the first changing bit crosses vdd/2, after it
has checked that the code really moves between the two expected values. Every
move comes half a nanosecond after a rising edge, the worst phase, so the
decoder waits almost a whole period before its break cycle. A unit test moves
the code 4 ns earlier on the same output record and expects every time to grow
by exactly 4 ns. The same run now reads 72.25 ns at slow_cold (``signoff sim
signoff/eldstep.toml settle --corner slow_cold``, schematic, commit 77cd66c
with att_core's estimated wire loads removed).
