===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The flow bench runs OpenROAD on one thread, and the decoder
bench runs Icarus. The times below are the wall-clock life of each run folder
in the CI run of commit 811fd49 (a fresh clone with an empty HOME, ``bash
.ci/run``, 8 cores, att_core extracted and merged by ``make extracted``),
taken from the first and last file each run wrote by
``doc/run_times.py build/signoff``. The trim bench runs nine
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
     - 77
     - 
     - 
     - 
     - 
     - 77
   * - function
     - 280
     - 281
     - 282
     - 
     - 
     - 842
   * - iddq
     - 173
     - 
     - 
     - 
     - 
     - 173
   * - iip3
     - 103
     - 106
     - 126
     - 1924
     - 
     - 2260
   * - model
     - 153
     - 146
     - 149
     - 
     - 
     - 448
   * - p1db
     - 179
     - 181
     - 178
     - 
     - 
     - 538
   * - recovery
     - 47
     - 52
     - 48
     - 
     - 
     - 147
   * - settle
     - 
     - 790
     - 
     - 
     - 
     - 790
   * - sparam
     - 8
     - 15
     - 16
     - 
     - 
     - 40
   * - trim
     - 142
     - 136
     - 130
     - 141
     - 
     - 548
   * - core_iip3 (eldstep_core)
     - 42
     - 48
     - 41
     - 
     - 
     - 130

2. Budget
=========

The benches sum to 5994 s, about 100 core-minutes. The same benches took
11536 s in the CI run of commit 6b99aea, when CI took 34 minutes on 8 cores.
Every bench ran about half as fast in that run, including benches that have
not changed since, and the cause was not looked into. Sign-off's spec check
of the macro took 760 s of wall time and its three fault reruns 328 s. DRC,
LVS and extraction of att_core took 30 s. The whole of ``.ci/run`` took
19.9 minutes on 8 cores, inside the 30 minutes aimed at. The settling bench
at slow_cold (790 s) is the longest single run and sets the spec check's
wall time. On a machine with 2 cores the benches alone take about 50
minutes, and the whole run with its fault reruns is estimated at about an
hour, inside CI's 120 minutes.
