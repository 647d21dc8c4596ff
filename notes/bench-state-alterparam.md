# Two-tone run labelled with a trim code it did not run

## Failure

A run of the iip3 bench with `signoff sim ... --at c12=0` was labelled c12=0
in its run folder but gave the figures of trim code 8. A run with
`--at path=6` would likewise have measured the -12 dB state and printed its
figures under the -6 dB state's label.

## Cause

The iip3, p1db and core_iip3 decks set the state and the trim code with
alterparam in `.control`. signoff puts the `--at` value on a `.param` line of
the deck body, and the alterparam runs after it, so the deck's own value won.
The post scripts took -12 dB and tones at 1.00 and 1.03 GHz as given, so
nothing in the run showed the mismatch.

## Fix

The state, the trim codes and the tone frequencies are `.param` lines in the
deck body, and no deck alters them in `.control`. Each deck prints what it ran
to a state record beside its data, and the post script reads it back, checks
it against the value that signoff set, checks the gain against the state's
step and names its figures by the state (iip3_m6_dbm for -6 dB). A missing,
doubled or garbled record line fails the run. With this, `--at c12=0` at tt
gives trim_code 0 and a gain of -12.708 dB against -13.493 dB at code 8
(schematic selectors, extracted core, commit a86eea7).
