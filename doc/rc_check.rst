Resistance check of the drawn core
==================================

1. Design
---------

Each shunt leg of a Pi branch in att_core returns to ground on its own
TopMetal1 strap. The straps of the input-side legs carry the label VSSI and
those of the output side VSSO, and they touch only n+ sources and metal. The
switch bodies and resistor substrates sit on VSS, whose taps have their own
metal. The input and output legs of a branch therefore share no metal inside
the cell, and the level above grounds VSSI and VSSO on separate paths.
Resistance common to both legs would couple input to output (0.1 ohm shared
moves the -24 dB step by 0.14 dB), and a capacitance-only extraction cannot
see it.

The drawing script (layout/att_core.py) prints each return's resistance from
its squares and the sheet resistances of the kit's typical ITF file, 0.234 to
0.330 ohm against 1 ohm, and fails above 1 ohm. The comparison of the
capacitance-only and RC function benches is meant for the drawn macro, whose
VSSI and VSSO pins join the four returns of each side in metal, and stands in
signoff/pending as a part not built yet.

2. Shared return metal
----------------------

``make vss-return`` runs layout/vss_return.py on the drawing. It connects
Metal1 to TopMetal1 through their vias, without the substrate, and counts the
separate metal nets of VSSI, VSSO and VSS. On the drawing with split returns
(commit 426481c, 14,890 um2) it finds four VSSI and four VSSO straps, one for
each shunt leg, and eight VSS tap nets, with no metal shared between them.
The metal common to the input and output returns of a branch is therefore
none, and its resistance is 0 ohm in every branch against the 0.02 ohm
allowed.

Sections 3 and 4 record the earlier drawing of commit 9367603, in which
every return and tap sat on VSS.

3. RC extraction of the core alone
----------------------------------

``signoff extract layout/rc_check.toml att_core`` was run on the drawing of
commit 9367603. Magic does not keep the eight VSS pins as eight ports. It
joins them through its substrate network of ptaps, and only the piece that
holds the VSS port label is the port. The network from each leg's switch
sources to the VSS port was solved by a script outside the repository, with
1 A injected at the port and the main and trim switch sources of a leg tied
together. The table below gives the resistance of each leg to the port.

======== ============ ============
branch   input leg    output leg
======== ============ ============
-6 dB    0.89 ohm     2.26 ohm
-12 dB   208.4 ohm    208.4 ohm
-18 dB   414.5 ohm    414.5 ohm
-24 dB   621.0 ohm    621.0 ohm
======== ============ ============

Only the -6 dB band holds the VSS port. The other six legs hang from it
through hundreds of ohms of substrate, which the drawing does not contain, and
a function run on this netlist would measure that path instead of shared
metal. ``joined = ["VSS"]`` on att_core in layout/rc_check.toml does not
change the netlist. On the earlier drawing of 109,969 um2 the same solve gave
4.9 to 919 ohm.

4. Runs
-------

The figures of sections 2 and 3 are from the drawing of commit 9367603. The
targets are

.. code-block:: sh

   make vss-return
   make rc-check

``make rc-check`` runs the capacitance-only and the RC function benches with
ngspice's KLU solver and writes their steps with layout/rc_steps.py. Its RC
column measures the substrate path of section 3 while att_core is checked
alone, and it was not run on the present drawing.
