===================
eldstep CI run time
===================

1. Bench times
==============

Every bench runs one ngspice process on one thread, so the time of a run is
its CPU time. The flow bench runs OpenROAD on one thread, and the decoder
bench runs Icarus. The times below are the wall-clock life of each run folder
in the CI run of commit 4490d82 (a fresh clone with an empty HOME, ``bash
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
     - 85
     - 
     - 
     - 
     - 
     - 
     - 85
   * - function
     - 335
     - 334
     - 358
     - 355
     - 
     - 
     - 1383
   * - iddq
     - 188
     - 
     - 
     - 
     - 
     - 
     - 188
   * - iip3
     - 115
     - 127
     - 117
     - 134
     - 2465
     - 
     - 2958
   * - model
     - 261
     - 275
     - 252
     - 244
     - 
     - 
     - 1032
   * - p1db
     - 294
     - 300
     - 287
     - 308
     - 
     - 
     - 1189
   * - recovery
     - 73
     - 66
     - 68
     - 76
     - 
     - 
     - 283
   * - settle
     - 
     - 1149
     - 
     - 
     - 
     - 
     - 1149
   * - sparam
     - 9
     - 20
     - 20
     - 9
     - 
     - 
     - 58
   * - trim
     - 253
     - 268
     - 236
     - 
     - 264
     - 
     - 1020
   * - core_iip3 (eldstep_core)
     - 75
     - 83
     - 77
     - 79
     - 
     - 
     - 313

2. Budget
=========

The benches sum to 9657 s, about 161 core-minutes, against 5994 s with three
corners in the CI run of commit 811fd49. The fourth corner accounts for 1205 s
of the difference. The rest comes from every bench running slower on the
redrawn core. Its extraction keeps 590 resistor strips after merging against
174 for the earlier drawing, because the strips of a folded chain are joined
in series by Metal1 links and cannot be merged, and the function bench, for
example, went from 280 to 335 s a corner. Sign-off's spec check of the macro
took 1119 s of wall time and its three fault reruns 449 s. The settling bench
at slow_cold (1149 s) is the longest single run. DRC, LVS and extraction of
att_core took under 20 s. The whole of ``.ci/run`` took 28.5 minutes on 8
cores, and 29.95 minutes in the next CI run, of commit 4c2644e, which changed
only documents. The CI run of commit 0b8d2f9 took 32.2 minutes, because its
fault reruns took 618 s against 449 s. That is over the 30 minutes aimed at,
and the item stands in signoff/pending. The spec check is bound by the total
CPU time of its benches on 8 cores, so any bench's time counts. The places to
gain are the extracted core, whose folded chains leave 590 strips after
merging, and the settling bench, the longest single run. On a machine with 2
cores the benches alone take about 80 minutes.
