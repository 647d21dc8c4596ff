===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time when the machine is not oversubscribed. The flow bench runs
OpenROAD on one thread, and the decoder bench runs Icarus. The times below
are the wall-clock life of each run folder in the CI run of commit 426481c
(a fresh clone with an empty HOME and a copy of the shared lock beside it,
``bash .ci/run``, 8 cores, att_core extracted with split returns and merged
by ``make extracted``), taken from the first and last file each run wrote by
``doc/run_times.py build/signoff``. The trim bench runs nine supply and
temperature points at tt, slow_cold and fast_hot, summed in its corner's
column, and ten mismatch samples at tt. It skips slow_hot. The iip3 bench
adds 20 mismatch samples at tt, and at slow_hot it runs the -6, -12, -18 and
-24 dB states of the row iip3_every_state_slow_hot beside the nominal run.
The p1db bench runs the through state at fast_hot and slow_hot for the row
operating_input_through, and the ground bench runs at tt only.

The table below gives the seconds of each bench at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - samples
     - other
     - Sum
   * - decoder_tb
     - 0
     - 
     - 
     - 
     - 
     - 
     - 0
   * - flow
     - 74
     - 
     - 
     - 
     - 
     - 
     - 74
   * - function
     - 216
     - 217
     - 213
     - 214
     - 
     - 
     - 859
   * - ground
     - 2
     - 
     - 
     - 
     - 
     - 
     - 2
   * - iddq
     - 138
     - 
     - 
     - 
     - 
     - 
     - 138
   * - iip3
     - 73
     - 77
     - 76
     - 332
     - 1576
     - 
     - 2133
   * - model
     - 120
     - 125
     - 121
     - 115
     - 
     - 
     - 481
   * - p1db
     - 147
     - 146
     - 259
     - 258
     - 
     - 
     - 810
   * - recovery
     - 34
     - 33
     - 33
     - 36
     - 
     - 
     - 136
   * - settle
     - 
     - 649
     - 
     - 
     - 
     - 
     - 649
   * - sparam
     - 7
     - 15
     - 13
     - 8
     - 
     - 
     - 43
   * - trim
     - 101
     - 114
     - 101
     - 
     - 108
     - 
     - 424
   * - core_iip3 (eldstep_core)
     - 37
     - 38
     - 38
     - 38
     - 
     - 
     - 152

2. Budget
=========

The benches sum to 5904 s, about 98 core-minutes. Sign-off's spec check of
the macro took 737 s of wall time and its three fault reruns 221 s, and the
whole of ``.ci/run`` took 1057 s (17.6 minutes) on 8 cores, with both
configurations SIGNOFF PASS. ``time`` gives the run 89.7 minutes of user
and 3.0 minutes of system CPU time, 92.7 CPU-minutes against the 150 aimed
at, so a machine with 2 cores would take about 47 minutes. The bench sum is
larger than the CPU time because up to eight runs share the cores at the
start of the spec check and each folder's life then includes its waits.

Against the CI run of commit c252de4 (96 core-minutes of benches), the
every-state IIP3 row adds about 250 s at slow_hot, the through state's
compression row about 220 s, and the ground bench 2 s. No other simulation
ran on the machine during the run. The settling bench at slow_cold (649 s)
is still the longest single run, and the 20 IIP3 mismatch samples the
largest share.

3. T variant
============

The benches of the make variant-t run of commit 520d46b (``signoff run
variants/eldstep_t.toml`` on 8 cores, the schematic of eldstep_t) are timed
the same way below. A settling run of the variant and another worktree's
unit tests shared the machine during its first minutes. With eight runs at
once each run takes longer than alone, as in the Pi macro's CI runs (the
function bench 566 s at tt against 232 s with one other run beside it).

The table below gives the seconds of each bench at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - samples
     - Sum
   * - decoder_tb
     - 1
     - 
     - 
     - 
     - 
     - 1
   * - flow
     - 72
     - 
     - 
     - 
     - 
     - 72
   * - function
     - 566
     - 568
     - 572
     - 568
     - 
     - 2274
   * - iddq
     - 191
     - 
     - 
     - 
     - 
     - 191
   * - iip3
     - 71
     - 75
     - 71
     - 67
     - 1620
     - 1903
   * - p1db
     - 144
     - 143
     - 155
     - 142
     - 
     - 583
   * - settle
     - 
     - 1177
     - 
     - 
     - 
     - 1177
   * - sparam
     - 17
     - 20
     - 18
     - 19
     - 
     - 74
   * - trim
     - 555
     - 580
     - 561
     - 
     - 
     - 1696

The benches sum to 7970 s, about 133 core-minutes. The spec check took
784 s and the two fault reruns 172 s of wall time. Run after the Pi macro's
two configurations, the variant would bring CI to about 33 minutes, so it
stays outside signoff/.
