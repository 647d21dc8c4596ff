======================================
eldstep at the crossings of its ranges
======================================

1. Crossings
============

The design holds its rows over 1.08 to 1.32 V and -40 to 85 C. The three
sign-off corners pair slow transistors and slow passives with cold and low
supply (``slow_cold``), and fast ones with hot and high supply
(``fast_hot``). Before the corners count as closed, every bench runs once at
the crossings that these ranges also allow: slow and cold at high supply, fast
and hot at low supply, and slow or fast transistors against the opposite
resistor and capacitor models at 27 C and 1.2 V. These runs are outside CI.

The crossings are defined in crossings/eldstep_crossings.toml, which includes
the sign-off configuration, so the cells, benches and layout keys are the
ones CI simulates. A drawn block with its layout key is simulated here as
extracted with no change to the crossings. Every crossing runs the function,
trim, two-tone, compression, S-parameter, settling, quiescent-current and
recovery benches. At the supply crossings the trim bench checks the step
error at the crossing itself. At the passives crossings it checks its whole
grid (-40, 27 and 85 C by 1.08, 1.2 and 1.32 V), because 27 C and 1.2 V is
where the codes are chosen and shows no drift there.

The tables are renewed with

    make crossings

which reruns every crossing and rewrites sections 2 to 4 from sign-off's
spec/table.md and spec/values.csv. Section 5 is written by hand.

.. begin: written by crossings/crossings_table.py, do not edit by hand

2. Run
======

The figures below were made by ``make crossings``, which runs ``signoff sim``
on ``crossings/eldstep_crossings.toml`` into ``build/crossings``. The run
started at commit bb6c75a, with a clean working tree. The runs simulated the
extraction of ``att_core`` and the schematics of ``gate_drv``, ``selector_in``,
``selector_out``, ``sg13g2_a21oi_1``, ``sg13g2_a221oi_1``, ``sg13g2_a22oi_1``,
``sg13g2_and3_1``, ``sg13g2_and4_1``, ``sg13g2_dfrbpq_1``, ``sg13g2_inv_1``,
``sg13g2_lgcp_1``, ``sg13g2_nand2_1``, ``sg13g2_nand2b_1``, ``sg13g2_nand3_1``,
``sg13g2_nand3b_1``, ``sg13g2_nand4_1``, ``sg13g2_nor2_1``, ``sg13g2_nor2b_1``,
``sg13g2_nor3_1``, ``sg13g2_nor4_1``, ``sg13g2_o21ai_1``, ``sg13g2_or3_1``,
``sg13g2_tiehi``, ``sg13g2_xnor2_1``, ``sg13g2_xor2_1`` (the netlists folder of
each run). Sign-off's netlist column of spec/values.csv reads schematic. Every
run that simulated a cell simulated the same netlist of it. Only some runs
simulated ``sg13g2_a21oi_1.schematic.spice``,
``sg13g2_a221oi_1.schematic.spice``, ``sg13g2_a22oi_1.schematic.spice``,
``sg13g2_and3_1.schematic.spice``, ``sg13g2_and4_1.schematic.spice``,
``sg13g2_dfrbpq_1.schematic.spice``, ``sg13g2_inv_1.schematic.spice``,
``sg13g2_lgcp_1.schematic.spice``, ``sg13g2_nand2_1.schematic.spice``,
``sg13g2_nand2b_1.schematic.spice``, ``sg13g2_nand3_1.schematic.spice``,
``sg13g2_nand3b_1.schematic.spice``, ``sg13g2_nand4_1.schematic.spice``,
``sg13g2_nor2_1.schematic.spice``, ``sg13g2_nor2b_1.schematic.spice``,
``sg13g2_nor3_1.schematic.spice``, ``sg13g2_nor4_1.schematic.spice``,
``sg13g2_o21ai_1.schematic.spice``, ``sg13g2_or3_1.schematic.spice``,
``sg13g2_tiehi.schematic.spice``, ``sg13g2_xnor2_1.schematic.spice``,
``sg13g2_xor2_1.schematic.spice``, because their benches need them.

The crossings are defined as follows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors
     - Capacitors
     - Temperature (C)
     - Supply (V)
   * - ``slow_cold_high``
     - ss
     - wcs
     - wcs
     - -40
     - 1.32
   * - ``fast_hot_low``
     - ff
     - bcs
     - bcs
     - 85
     - 1.08
   * - ``slow_mos_bcs``
     - ss
     - bcs
     - bcs
     - 27
     - 1.2
   * - ``fast_mos_wcs``
     - ff
     - wcs
     - wcs
     - 27
     - 1.2

3. Figures at the crossings
===========================

The table below gives each row's worst figure at each crossing with sign-off's
verdict on it. Where a bench ran at several points of a crossing, the point of the
worst figure follows it, and a row with no limit gives the range of its figures.
The runs also judge the rows that repeat these figures
(``function_tt`` and the rows pinned to one supply), which are left out here and
stand in each run folder's spec/table.md.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - ``slow_cold_high``
     - ``fast_hot_low``
     - ``slow_mos_bcs``
     - ``fast_mos_wcs``
   * - ``function``
     - at most 1
     - dB
     - 0.0859 met
     - 0.1125 met
     - 0.112 met
     - 0.0849 met
   * - ``step_error``
     - at most 0.4
     - dB
     - 0.0165 met
     - 0.04 met
     - 0.0587 met at 85 C, 1.08 V
     - 0.0243 met at 85 C, 1.08 V
   * - ``step_error_untrimmed``
     - no limit
     - dB
     - 0.0903 measured (stretch)
     - 0.1128 measured (stretch)
     - 0.1062 to 0.1139 measured (stretch)
     - 0.0867 to 0.1117 measured (stretch)
   * - ``iip3_m12``
     - at least 20
     - dBm
     - 34.6 met
     - 31.33 met
     - 32.48 met
     - 34.2 met
   * - ``return_loss``
     - at least 10
     - dB
     - 12.099 met
     - 11.639 met
     - 11.787 met
     - 12.047 met
   * - ``through_il``
     - at most 3
     - dB
     - 1.379 met
     - 1.962 met
     - 1.71 met
     - 1.594 met
   * - ``settling``
     - at most 100
     - ns
     - 65.58 met
     - 53.19 met
     - 54.7 met
     - 62.41 met
   * - ``iddq``
     - at most 2
     - uA
     - 0.68636 met
     - 1.6191 met
     - 0.6144 met
     - 0.88367 met
   * - ``iip3_m12_stretch``
     - at least 26
     - dBm
     - 34.6 met (stretch)
     - 31.33 met (stretch)
     - 32.48 met (stretch)
     - 34.2 met (stretch)
   * - ``ip1db_m12``
     - at least 0
     - dBm
     - 12.44 met (stretch)
     - 10.75 met (stretch)
     - 11.8 met (stretch)
     - 11.48 met (stretch)
   * - ``recovery_through``
     - at most 10
     - mV
     - 0.61851 met
     - 0.063826 met
     - 0.013566 met
     - 0.52881 met

4. IIP3 mismatch run
====================

The fixed-seed mismatch run of the two-tone bench was made at the typical and the
slow cold corner, with the same seeds at both.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Limit
     - Worst
     - Least
     - Greatest
     - Unit
     - Status
   * - ``iip3_m12_mismatch``
     - ``tt``
     - 20
     - at least 17
     - 33.76 at sample 11
     - 33.76
     - 33.86
     - dBm
     - met
   * - ``iip3_m12_mismatch``
     - ``slow_cold``
     - 20
     - at least 17
     - 30.68 at sample 11
     - 30.68
     - 30.81
     - dBm
     - met

.. end: written by crossings/crossings_table.py

5. Findings
===========

In the run of section 2 every block works at every crossing with att_core
extracted, its shunt returns split into VSSI and VSSO, and the selectors
sized for every state. Every row is met, so no crossing case is listed as
open. The smallest margins are these: the quiescent current at
``fast_hot_low`` (1.62 uA against 2 uA, leakage of the decoder cells and
switches at ff and 85 C, where the row itself is held at the typical corner
only), the settling time at ``slow_cold_high`` (65.6 ns against 100 ns), the
return loss at ``fast_hot_low`` (11.64 dB against 10 dB) and the through
loss at ``fast_hot_low`` (1.96 dB against 3.0 dB). The lowest IIP3 at
-12 dB is +30.68 dBm, in the mismatch run at ``slow_cold``.

The untrimmed step error follows the resistor and capacitor models, and lies
within 0.12 dB at every crossing. The trimmed error stays within 0.06 dB
over the whole grid of both passives crossings, so codes chosen at 27 C and
1.2 V hold with the passives against the transistors.

The IIP3 mismatch run moves the -12 dB IIP3 by less than 0.2 dB over 20
samples at either corner, far from the 17 dBm limit.

The run took 20.5 minutes of wall time and 148 minutes of CPU time on
8 cores (``make crossings CROSS_J=2``). Earlier runs of the crossings, on
the design before the selector searches and the redrawn core, are in the
history of this document.
