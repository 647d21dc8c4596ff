===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The times below are the wall-clock life of each run folder in
the CI run of commit a6f3a85 (a fresh clone, ``bash .ci/run``, 8 cores), taken
from the first and last file each run wrote. Spot checks with ``time`` on
single runs (function at slow_cold, 98 s of user time against 99 s of wall
time, and settle at slow_cold, 155 s against 157 s) agree within 2 %.

The table below gives the seconds of each bench at each corner. The trim bench
runs nine supply and temperature points at every corner, and the iip3 bench
adds 20 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Samples
     - Sum
   * - function
     - 102
     - 103
     - 104
     -
     - 309
   * - trim (9 points each)
     - 55
     - 61
     - 53
     -
     - 169
   * - iip3
     - 43
     - 43
     - 44
     - 834
     - 964
   * - p1db
     - 81
     - 84
     - 83
     -
     - 248
   * - sparam
     - 4
     - 4
     - 5
     -
     - 13
   * - settle
     -
     - 160
     -
     -
     - 160
   * - iddq
     - 7
     -
     -
     -
     - 7
   * - recovery
     - 24
     - 24
     - 24
     -
     - 72
   * - fault m1_m12_half_width (function)
     - 101
     -
     -
     -
     - 101
   * - fault selector_rhigh_long (settle)
     -
     - 155
     -
     -
     - 155

2. Budget
=========

The sum is 2198 s, or 36.6 core-minutes, against the 60 core-minutes planned
for CI. On 8 cores sign-off's spec check took 323 s of wall time and its
fault check 156 s. The two-tone mismatch run is the largest share at 14
core-minutes.

The decoder's own bench, its flow and the model are not built yet, so their
time is not counted here.
