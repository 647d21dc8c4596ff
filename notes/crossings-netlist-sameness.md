# Crossings table called a missing netlist a changed one

## Failure

The crossings run on the selectors for every state wrote that the runs "did
not all simulate the same netlists" of the decoder's standard cells, "which
changed in the working tree while they ran". Nothing had changed: every run
that simulated one of those cells had the same netlist of it.

## Cause

crossings/crossings_table.py compared every run's netlist digests with the
first run's, and a cell absent from a run counted as different. The two
mismatch runs run only the two-tone bench, which needs no decoder cells.

## Fix

The table compares a cell's digests only across the runs that simulated it,
and names separately the cells that only some runs needed.
