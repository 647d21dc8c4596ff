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
started at commit 77cd66c, and the working tree held uncommitted changes to
``Makefile``, ``cells/att_core.spice``, ``cells/selector.spice``,
``doc/sizing_table.txt``, ``eldstep/sizing.py``, ``signoff/eldstep.toml``,
``signoff/eldstep_core.toml``, ``tests/test_sizing.py``, ``crossings/``,
``doc/att_core_layout.png``, ``doc/crossings.rst``, ``layout/``,
``notes/layout-fault-open-drain.md``, ``notes/layout-implant-slivers.md``,
``notes/layout-via-margins.md``, ``notes/port-bus-capacitance.md``,
``notes/settling-counted-from-edge.md``,
``tests/faults/att_core_trim_swap.patch``. Every figure comes from the
schematic (the netlist column of spec/values.csv). Every run simulated the same
cell netlists.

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
     - 0.1076 met
     - 0.1023 met
     - 0.0996 met
     - 0.0989 met
   * - ``step_error``
     - at most 0.4
     - dB
     - 0.0181 met
     - 0.0055 met
     - 0.0125 met at -40 C, 1.08 V
     - 0.0145 met at -40 C, 1.32 V
   * - ``step_error_untrimmed``
     - no limit
     - dB
     - 0.1071 measured (stretch)
     - 0.1028 measured (stretch)
     - 0.0954 to 0.1004 measured (stretch)
     - 0.095 to 0.1038 measured (stretch)
   * - ``iip3_m12``
     - at least 20
     - dBm
     - 34.58 met
     - 31.24 met
     - 31.41 met
     - 34.51 met
   * - ``return_loss``
     - at least 10
     - dB
     - 12.32 met
     - 11.87 met
     - 12.017 met
     - 12.277 met
   * - ``through_il``
     - at most 3
     - dB
     - 1.372 met
     - 1.956 met
     - 1.704 met
     - 1.588 met
   * - ``settling``
     - at most 100
     - ns
     - 66.83 met
     - 53.99 met
     - 55.39 met
     - 63.8 met
   * - ``iddq``
     - at most 2
     - uA
     - 0.0046159 met
     - 0.35396 met
     - 0.0040032 met
     - 0.097529 met
   * - ``iip3_m12_stretch``
     - at least 26
     - dBm
     - 34.58 met (stretch)
     - 31.24 met (stretch)
     - 31.41 met (stretch)
     - 34.51 met (stretch)
   * - ``ip1db_m12``
     - at least 0
     - dBm
     - 12.49 met (stretch)
     - 10.89 met (stretch)
     - 11.78 met (stretch)
     - 11.69 met (stretch)
   * - ``recovery_through``
     - at most 10
     - mV
     - 0.63631 met
     - 0.062304 met
     - 0.012863 met
     - 0.58229 met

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
     - 33.61 at sample 5
     - 33.61
     - 33.72
     - dBm
     - met
   * - ``iip3_m12_mismatch``
     - ``slow_cold``
     - 20
     - at least 17
     - 29.96 at sample 5
     - 29.96
     - 30.11
     - dBm
     - met

.. end: written by crossings/crossings_table.py

5. Findings
===========

In the run of section 2 every block works at every crossing, and every row is
met on the schematic. No crossing case is therefore listed as open. The
smallest margins are these: the settling time at ``slow_cold_high`` (66.8 ns
against 100 ns), the return loss at ``fast_hot_low`` (11.87 dB against
10 dB) and the through loss at ``fast_hot_low`` (1.96 dB against 3.0 dB).

The untrimmed step error is close to 0.1 dB at every crossing, against 0.014
to 0.023 dB over the grid at the typical corner (``signoff sim
signoff/eldstep.toml trim --corner tt --samples 10``, schematic, commit
2755019). Its sign follows the resistor and capacitor
models and neither the transistors nor the temperature. With bcs passives the
steps come out about 0.1 dB large and every branch is trimmed to code 7, and
with wcs passives they come out 0.1 dB small and every branch takes code 9.
The trimmed error stays below 0.02 dB over the whole grid of both passives
crossings, so codes chosen at 27 C and 1.2 V hold with the passives against
the transistors. The cause of the resistor-dependent part has not been
isolated by a separate run. An ideal Pi whose resistors all move by 10 %
changes by only 0.02 dB, so the part does not come from the resistors alone.

The IIP3 mismatch run moves the -12 dB IIP3 by less than 0.2 dB over 20
samples at either corner, far from the 17 dBm limit.

Every figure here comes from the schematic, with ``att_core`` not yet drawn
and without its estimated wire loads. Once the core has its layout key,
``make crossings`` simulates its extraction and renews sections 2 to 4.
