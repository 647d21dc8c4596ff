# -24 dB step at 2.5 GHz on the package ground

## Failure

With 0.5 nH on each of VSSI, VSSO and VSS and 50 pH common, the -24 dB step
reads 0.44 dB below its value on ideal grounds at 2.5 GHz, against the 0.1 dB
that the datasheet was to hold there (ground bench, tt, trim code 8,
att_core extracted). At 1 GHz it moves 0.045 dB, well inside the row
ground_step_24. Over the common inductance from 0 to 0.5 nH the step never
comes within 0.1 dB at 2.5 GHz. The error is 0.65 dB at 0 nH common, falls
to 0.40 dB near 0.1 nH and then rises again (doc/ground_sweep.txt, `make
ground-sweep`).

## Cause

The pins themselves set most of the error, not the common path. Every
return pin in series with the shunt legs of the active branch lowers the
branch's attenuation. The same bench gives these errors at 2.5 GHz with no
common inductance:

| pins at 0.5 nH | error at 2.5 GHz |
|---|---|
| VSS alone | -0.011 dB |
| VSSI and VSSO alone | -0.343 dB |
| all three | -0.654 dB |

VSS alone does almost nothing, yet it nearly doubles the error of the
returns. The bodies of the shunt switches sit on VSS while their sources
sit on VSSI or VSSO, so a VSS that is not ideal probably couples the input
and output returns through the switches' junction and gate capacitance.
This was not separated further. A small common inductance adds a term of
the opposite sign, which is why the error first falls as the common path
grows. The error grows steeply with frequency (0.06 dB at 1 GHz for the
pins alone), so a trim code chosen at 1 GHz cannot take it out.

## Fix

None in the macro. The -24 dB step at 1 GHz holds with 0.5 nH pins, and
the row ground_step_24 gates it. For the step to stay within 0.1 dB at
2.5 GHz, the level above must give each ground pin at most 0.17 nH with no
common inductance, or, at 0.15 nH on each pin, at most 0.021 nH common.
The datasheet is to give these limits in place of a largest common
inductance at 0.5 nH per pin, which does not exist.
