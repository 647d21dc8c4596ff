===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The flow bench runs OpenROAD on one thread, and the decoder
bench runs Icarus. The times below are the wall-clock life of each run folder
in the CI run of commit f49611d (a fresh clone with an empty HOME, ``bash
.ci/run``, 8 cores, att_core extracted and merged by ``make extracted``),
taken from the first and last file each run wrote by
``doc/run_times.py build/signoff``. The eldstep_core column comes from the
``signoff run --release`` of the same clone right after CI, because that run
replaced the CI run's folder before it was read. The trim bench runs nine
supply and temperature points at every corner, summed in its corner's
column, and ten mismatch samples at tt. The iip3 bench adds 20 mismatch
samples at tt.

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
     - 72
     - 
     - 
     - 
     - 
     - 72
   * - function
     - 254
     - 257
     - 246
     - 
     - 
     - 757
   * - iddq
     - 136
     - 
     - 
     - 
     - 
     - 136
   * - iip3
     - 113
     - 109
     - 108
     - 1690
     - 
     - 2021
   * - model
     - 138
     - 127
     - 131
     - 
     - 
     - 396
   * - p1db
     - 156
     - 165
     - 160
     - 
     - 
     - 481
   * - recovery
     - 43
     - 41
     - 39
     - 
     - 
     - 123
   * - settle
     - 
     - 678
     - 
     - 
     - 
     - 678
   * - sparam
     - 6
     - 12
     - 12
     - 
     - 
     - 31
   * - trim
     - 119
     - 130
     - 122
     - 119
     - 
     - 490
   * - core_iip3 (eldstep_core)
     - 42
     - 42
     - 40
     - 
     - 
     - 125

2. Budget
=========

The benches sum to 5311 s, about 89 core-minutes. The same benches took
11536 s in the CI run of commit 6b99aea, when CI took 34 minutes on 8 cores.
Every bench ran about half as fast in that run, including benches that have
not changed since, and the cause was not looked into. Sign-off's spec check of the macro took 650 s of wall
time and its three fault reruns 317 s. DRC, LVS and extraction of att_core
took 30 s. The whole of ``.ci/run`` took 17.8 minutes on 8 cores, inside the
30 minutes aimed at. The settling bench at slow_cold (678 s) is the longest
single run and sets the spec check's wall time. On a machine with 2 cores
the benches alone take about 45 minutes, and the whole run with its fault
reruns is estimated at about an hour, inside CI's 120 minutes.
