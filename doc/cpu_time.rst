===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The flow bench runs OpenROAD on one thread, and the decoder
bench runs Icarus. The times below are the wall-clock life of each run folder
in the CI run of commit 6b99aea (a fresh clone with an empty HOME, ``bash
.ci/run``, 8 cores, att_core extracted and merged by ``make extracted``),
taken from the first and last file each run wrote by
``doc/run_times.py build/signoff``. The trim bench runs nine supply and
temperature points at every corner, summed in its corner's column, and ten
mismatch samples at tt; the iip3 bench adds 20 mismatch samples at tt.

The table below gives the seconds of each bench at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - samples
     - other
     - Sum
   * - decoder_tb
     - 0
     - 
     - 
     - 
     - 
     - 0
   * - flow
     - 153
     - 
     - 
     - 
     - 
     - 153
   * - function
     - 550
     - 550
     - 545
     - 
     - 
     - 1644
   * - iddq
     - 273
     - 
     - 
     - 
     - 
     - 273
   * - iip3
     - 206
     - 202
     - 203
     - 3737
     - 
     - 4348
   * - model
     - 318
     - 307
     - 348
     - 
     - 
     - 974
   * - p1db
     - 373
     - 389
     - 370
     - 
     - 
     - 1133
   * - recovery
     - 105
     - 112
     - 91
     - 
     - 
     - 307
   * - settle
     - 
     - 1426
     - 
     - 
     - 
     - 1426
   * - sparam
     - 13
     - 26
     - 22
     - 
     - 
     - 61
   * - trim
     - 214
     - 262
     - 238
     - 182
     - 
     - 896
   * - core_iip3 (eldstep_core)
     - 104
     - 108
     - 110
     - 
     - 
     - 322

2. Budget
=========

The benches sum to 11536 s, about 192 core-minutes, against 135 in the CI
run of commit b0ad448. The increase is the model bench (974 s), the iddq
bench with the decoder at transistor level (273 s against 24 s), the flow
(153 s) and the longer extracted runs of the redrawn core. Sign-off's spec
check of the macro took 1381 s of wall time and its three fault reruns 475 s.
DRC, LVS and extraction of att_core take under a minute. The whole of
``.ci/run`` took 34 minutes on 8 cores, over the 30 minutes aimed at. The
two-tone mismatch run is still the largest share. On a machine with 2 cores
the same run is estimated at about 100 minutes, inside CI's 120 minutes.
