Resistance check of the drawn core
==================================

1. Design
---------

Each shunt leg of a Pi branch in att_core returns to ground on its own
TopMetal1 strap, which ends in its own VSS pin at the edge of the cell. The
input and output legs of a branch therefore share no metal inside the cell,
and the level above joins the eight VSS pins. Resistance common to both legs
would couple input to output (0.1 ohm shared moves the -24 dB step by
0.14 dB), and a capacitance-only extraction cannot see it. This check runs
the function bench at the typical corner on the capacitance-only and on the
resistance-and-capacitance extraction of the drawn core and compares the step
of every state. The two must agree within 0.05 dB.

2. Shared return metal
----------------------

``make vss-return`` runs layout/vss_return.py on the drawing. It connects
Metal1 to TopMetal1 through their vias, without the substrate, and counts the
separate metal nets that carry the VSS label. On the drawing of commit 411ff14
it finds eight, one for each shunt leg. The metal common to the input and
output returns of a branch, up to the VSS pins, is therefore none, and its
resistance is 0 ohm in every branch against the 0.02 ohm allowed.

3. Steps
--------

Both runs use the same drawing of att_core, extracted by signoff with Magic.
The selectors and the gate buffers are schematic, and every trim code is 8.
The table below gives the step of each state relative to the through state.

The capacitance-only run gives the steps in the first column. The RC run
cannot stand beside it, for the reason given in section 4, so the check rests
on the shared resistance of section 2. Both runs are of the earlier drawing
named in section 4, before the main shunt legs became chains of strips in
series, and were not repeated on the present one.

======== ============== ==============
state    C only, dB     RC, dB (void)
======== ============== ==============
code1    -6.0767        -6.2099
code2    -12.079        -4.8671
code3    -18.093        -5.3068
code4    -24.084        -5.4975
reset    -24.082        -5.7695
======== ============== ==============

4. Runs
-------

The figures come from the extracted layout of att_core, with the schematic of
the other blocks, at commit 2755019, with the drawing script, its make
targets and these configurations still uncommitted in the working tree. They were made by
``make rc-check``, which runs

.. code-block:: sh

   signoff sim layout/c_check.toml function --corner tt -j 1 --out build/rc_check/c
   signoff sim layout/rc_check.toml function --corner tt -j 1 --out build/rc_check/rc
   build/venv/bin/python layout/rc_steps.py build/rc_check/c build/rc_check/rc

Both configurations set ngspice's KLU solver, without which neither run ended
within signoff's 30 minutes. The capacitance-only run took about 15 minutes
and the RC run about 27 minutes on one core.

Magic's RC extraction joins the eight VSS pieces only through its substrate
network of ptaps (resistors of 100 ohm to 7 Gohm), and just one piece is the
VSS port. ``joined = ["VSS"]`` on att_core did not change that. In a DC
operating point of the RC netlist alone, with 0.1 V on I12, the source of
XMSi_12 sat at 41 mV. The shunt legs are therefore not grounded in the RC
netlist, and its steps (second column) measure that artefact rather than
shared metal. The RC comparison stays open until the VSS pins are joined in
the netlist that is simulated.
