# Extracted core too slow after the redrawing

After att_core was redrawn at a seventh of its area, every bench on its
extraction ran 20 to 60 % slower and CI took 28.5 to 34.6 minutes on 8 cores,
over the 30 minutes aimed at.

Cause: each leg is now folded into parallel chains of strips joined in series
by Metal1 links. The finger and strip merge joins only strips between the same
two nets, so each chain kept its own inner nodes: 590 strips, about 420 inner
nodes and 5470 capacitors were left.

Fix: layout/merge_parallel.py joins the inner nodes of chains that have the
same two ends and the same strips in the same order, sums the capacitors that
then lie in parallel and drops those between joined nodes. 174 strips and
4276 capacitors remain. Every row's figure in the CI run of commit c252de4 is
the same as before to the last digit printed, and CI took 16.8 minutes.
