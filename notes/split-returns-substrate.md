# Split returns joined through the substrate

## Failure

With the shunt switch sources moved to VSSI and VSSO in the schematic, a
drawing that kept the array taps of each shunt leg on Metal1 with Via1 down
to the leg's Metal2 return collector failed the match of `signoff extract
layout/extract.toml att_core`: "the ports VSSI and VSSO are shorted (that
net is the substrate's); the ports VSSI and VSS are shorted".

## Cause

Magic puts every net that touches a ptap into one substrate node. The
return collector of each leg touched the array taps, so all eight returns
and the body taps became that one node, whatever the metal said.

## Fix

The returns touch only n+ sources and metal. The ptap row under the
switches and the tap columns of each array now sit on their own Metal1 net,
labelled VSS, which runs under the return collector with no via to it. Each
leg keeps its own TopMetal1 return strap, labelled VSSI or VSSO. The four
straps of each name share no metal, so the extraction finds them open until
the level above joins them. signoff's `joined = ["VSSI", "VSSO"]` on
att_core (layout/extract.toml, signoff/eldstep_core.toml and
signoff/eldstep.toml) takes the pieces as joined by the level above, and LVS
then matches with VSSI, VSSO and VSS apart. `make vss-return` finds four
VSSI straps, four VSSO straps and eight VSS tap nets, and no metal net with
two of the names.
