# T trim bench measuring at the header's temperature after reset

## Failure

A trial deck of the eldstep_t trim bench set `option temp=-40` once, then
moved the state with `alterparam` and `reset` before each AC run. Every AC
run after the first reset was done at 27 C, as the log's "Doing analysis at
TEMP" lines showed, although the deck had asked for -40 C. In the same trial
an `alterparam` of a name that was no `.param` printed an error and was
skipped, and ngspice still exited with status 0.

## Cause

`reset` reloads the circuit from the deck, and the `.temp` line of signoff's
header then replaces the temperature given by `option`. An `alterparam` that
fails is skipped with a message only, so the run goes on with the previous
state or code.

## Fix

benches/t/trim_run.py gives `option temp` after every `reset`. Each
measurement echoes the state that ngspice holds (path, the seven trim codes
and vdd, read back through `.csparam`), and the script checks that readback
and the temperature of the preceding analysis against the state that it asked
for, in order, before any S21 value is used. Any line of the log that starts
with "error" fails the bench. The unit tests in tests/test_trim_t.py feed it a
log at the wrong temperature, a code left in place, a missing readback and an
erring ngspice, and each must fail.
