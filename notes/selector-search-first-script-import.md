# First selector search script no longer imported

## Failure

`make selector-search`, the search for the -12 dB state, stopped at import:
benches/selector_search.py asked benches/iip3_post.py for PIN_DBM and called
record_phasors with one argument, neither of which the post script still
offered after the benches began to read their state and tones from the run.

## Cause

The post script was reworked for the state record, and nothing outside CI
imported the search script to notice.

## Fix

The node check of the search script takes its tone power and frequencies
from the model's constants (F1, F2, PIN_DBM of eldstep/model.py), which are
the node deck's own, and passes the frequencies to record_phasors. The search over every state imports its
constraints, branch roles and strip conversion from it, so the unit tests of
that search import it on every CI run.
