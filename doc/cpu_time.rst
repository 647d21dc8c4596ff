===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The times below are the wall-clock life of each run folder in the
CI run of commit b0ad448 (a fresh clone with an empty HOME, ``bash .ci/run``,
8 cores, att_core extracted and merged by ``make extracted``), taken from the
first and last file each run wrote. The fault runs are read from sign-off's
check times.

The table below gives the seconds of each bench at each corner. The trim bench
runs nine supply and temperature points at every corner and ten mismatch
samples at tt, and the iip3 bench adds 20 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Samples
     - Sum
   * - function
     - 378
     - 380
     - 380
     -
     - 1138
   * - trim (9 points each)
     - 161
     - 179
     - 151
     - 186
     - 678
   * - iip3
     - 156
     - 160
     - 170
     - 3406
     - 3892
   * - p1db
     - 306
     - 307
     - 271
     -
     - 884
   * - sparam (with the supply rows)
     - 10
     - 22
     - 21
     -
     - 54
   * - settle
     -
     - 505
     -
     -
     - 505
   * - iddq
     - 24
     -
     -
     -
     - 24
   * - recovery
     - 88
     - 89
     - 96
     -
     - 273
   * - core_iip3 (eldstep_core)
     - 66
     - 67
     - 65
     -
     - 198

2. Budget
=========

The benches sum to 7646 s, and the two circuit faults of signoff/eldstep.toml
took 427 s of wall time for their reruns of function_tt and settling. In all
about 135 core-minutes, against 36.6 with the schematic core (CI run of commit
a6f3a85), because the extracted core carries 4131 capacitors. On 8 cores the
whole of ``.ci/run`` took 29 minutes, of which sign-off's spec check of the
macro took 1127 s. The two-tone mismatch run is the largest share at 57
core-minutes. DRC, LVS and extraction of att_core take under a minute.

On a machine with 2 cores the same run is estimated at about 75 minutes,
inside CI's 120 minutes but over the 30 minutes aimed at. The decoder's own
bench, its flow and the model are not built yet, so their time is not counted
here.
