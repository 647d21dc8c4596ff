# Main shunt strips over their current rating

The first drawing of att_core printed, for the main shunt legs of every branch
and the R1 halves of -12 to -24 dB, a peak current at +10 dBm above the 1 mA/um
of the Metal1 on the strip head. One strip of the -6 dB main leg (3.1 um wide,
1.31 um long) carried 7.6 mA, and each of the two of -24 dB 10 mA, against
1.2 mA/um for rppd itself (SG13G2 process specification, section 2.8).

Cause: the solver chose strip count and width from resistance and area alone.
A strip's current density is the voltage across it over its sheet resistance
and length (J = V / (Rsh L)), so a leg with the whole volt of +10 dBm across
it needs about 3.8 um of strip in its current path, whatever its width. The
least-area lengths of 1.28 to 1.31 um were far below that.

Fix: eldstep/sizing.py gives each strip its peak current (1 V across its leg,
the switch ideal, 20 mA at most) within the rppd and head Metal1 ratings, and
chains a main leg's strips in series where one strip would carry too much.
Series strips keep the branch's one length, so the end fraction and its
temperature coefficient stay common. The main legs became chains of 2 or 3
strips, the least-area length of -12 to -24 dB moved to 1.68 um, the rppd
area rose from 1477 to 2175 um2, and the drawn core from 285 x 260 to
339 x 325 um, mostly for the wide Metal2 tracks of the chains' inner nodes.
The layout script prints no strip over its rating. On the extracted core,
return loss at slow_cold moved from 11.685 to 11.671 dB and iip3_m12 from
28.83 to 28.71 dBm (runs build/w_sparam and build/w_iip3 on the working tree).

The half-length strips also put the M1 at half a grid step: y of M1 and of the
strip bodies is now snapped to the 5 nm grid in layout/att_core.py, which the
kit's DRC deck asks for.
