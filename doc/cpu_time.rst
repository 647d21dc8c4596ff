===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The flow bench runs OpenROAD on one thread, and the decoder
bench runs Icarus. The times below are the wall-clock life of each run folder
in the CI run of commit c252de4 (a fresh clone with an empty HOME, ``bash
.ci/run``, 8 cores, att_core extracted and merged by ``make extracted``),
taken from the first and last file each run wrote by
``doc/run_times.py build/signoff``. The trim bench runs nine supply and
temperature points at tt, slow_cold and fast_hot, summed in its corner's
column, and ten mismatch samples at tt. It skips slow_hot. The iip3 bench
adds 20 mismatch samples at tt.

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
     - 65
     - 
     - 
     - 
     - 
     - 
     - 65
   * - function
     - 238
     - 228
     - 230
     - 238
     - 
     - 
     - 934
   * - iddq
     - 133
     - 
     - 
     - 
     - 
     - 
     - 133
   * - iip3
     - 81
     - 77
     - 96
     - 83
     - 1712
     - 
     - 2048
   * - model
     - 121
     - 124
     - 127
     - 124
     - 
     - 
     - 496
   * - p1db
     - 139
     - 150
     - 145
     - 150
     - 
     - 
     - 584
   * - recovery
     - 35
     - 36
     - 35
     - 40
     - 
     - 
     - 146
   * - settle
     - 
     - 688
     - 
     - 
     - 
     - 
     - 688
   * - sparam
     - 6
     - 13
     - 11
     - 6
     - 
     - 
     - 36
   * - trim
     - 124
     - 140
     - 118
     - 
     - 121
     - 
     - 503
   * - core_iip3 (eldstep_core)
     - 37
     - 36
     - 36
     - 36
     - 
     - 
     - 145

2. Budget
=========

The benches sum to 5779 s, about 96 core-minutes. Sign-off's spec check of
the macro took 664 s of wall time and its three fault reruns 261 s, and the
whole of ``.ci/run`` took 1009 s (16.8 minutes) on 8 cores, with both
configurations SIGNOFF PASS. Two other processes were reading and editing
files on the machine during that run, and none of them ran a simulation.

The earlier CI runs of commits 4490d82, 4c2644e, 0b8d2f9 and da6611c took
28.5, 29.95, 32.2 and 34.6 minutes. Their benches summed to 9657 s in the
run of 4490d82. The redrawn core's extraction kept 590 resistor strips and
about 420 inner nodes after the parallel fingers and strips were merged,
because the strips of a folded leg form chains joined in series by Metal1
links, each chain with inner nodes of its own. Commit c252de4 joins the inner
nodes of identical parallel chains (layout/merge_parallel.py), which leaves
174 strips and 4276 capacitors against 5470. The figures of every row in that
run are the same as in the run of 4490d82 to the last digit printed (for
example IIP3 at -12 dB +31.16 dBm, return loss 11.235 dB and through loss
2.119 dB at slow_hot, settling 70.63 ns), and single runs at tt of the iip3,
function and sparam benches took 66, 164 and 21 s against 125, 282 and 32 s
before, with the same figures.

The settling bench at slow_cold (688 s) is still the longest single run, and
the 20 IIP3 mismatch samples the largest share. On a machine with 2 cores the
benches alone would take about 48 minutes.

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
