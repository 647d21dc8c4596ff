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
started at commit 0b4c93f, and the working tree held uncommitted changes to
``rtl/eldstep_dec_model.sv``. The runs simulated the extraction of ``att_core``
and the schematics of ``gate_drv``, ``selector`` (the netlists folder of each
run). Sign-off's netlist column of spec/values.csv reads schematic. Every run
simulated the same cell netlists.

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
     - 0.0555 met
     - 0.2197 met
     - 0.2225 met
     - 0.0569 met
   * - ``step_error``
     - at most 0.4
     - dB
     - 0.0482 met
     - 0.0382 met
     - 0.0402 met at 85 C, 1.32 V
     - 0.0543 met at 27 C, 1.08 V
   * - ``step_error_untrimmed``
     - no limit
     - dB
     - 0.0482 measured (stretch)
     - 0.219 measured (stretch)
     - 0.2173 to 0.2223 measured (stretch)
     - 0.0489 to 0.0543 measured (stretch)
   * - ``iip3_m12``
     - at least 20
     - dBm
     - 33.46 met
     - 30.1 met
     - 30.46 met
     - 33.65 met
   * - ``return_loss``
     - at least 10
     - dB
     - 11.855 met
     - 11.713 met
     - 11.858 met
     - 12.049 met
   * - ``through_il``
     - at most 3
     - dB
     - 1.384 met
     - 1.967 met
     - 1.714 met
     - 1.6 met
   * - ``settling``
     - at most 100
     - ns
     - 66.6 met
     - 53.63 met
     - 55.27 met
     - 63.23 met
   * - ``iddq``
     - at most 2
     - uA
     - 0.0045849 met
     - 0.35344 met
     - 0.0039669 met
     - 0.096983 met
   * - ``iip3_m12_stretch``
     - at least 26
     - dBm
     - 33.46 met (stretch)
     - 30.1 met (stretch)
     - 30.46 met (stretch)
     - 33.65 met (stretch)
   * - ``ip1db_m12``
     - at least 0
     - dBm
     - 12.26 met (stretch)
     - 10.43 met (stretch)
     - 11.53 met (stretch)
     - 11.13 met (stretch)
   * - ``recovery_through``
     - at most 10
     - mV
     - 0.57437 met
     - 0.073397 met
     - 0.01304 met
     - 0.40649 met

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
     - 32.58 at sample 5
     - 32.58
     - 32.67
     - dBm
     - met
   * - ``iip3_m12_mismatch``
     - ``slow_cold``
     - 20
     - at least 17
     - 28.66 at sample 1
     - 28.66
     - 28.79
     - dBm
     - met

.. end: written by crossings/crossings_table.py

5. Findings
===========

In the run of section 2 every block works at every crossing with att_core
extracted, and every row is met. No crossing case is therefore listed as open.
The smallest margins are these: the settling time at ``slow_cold_high``
(66.6 ns against 100 ns), the return loss at ``fast_hot_low`` (11.71 dB
against 10 dB) and the through loss at ``fast_hot_low`` (1.97 dB against
3.0 dB). The lowest IIP3 at -12 dB is +28.66 dBm, in the mismatch run at
``slow_cold``.

The crossing ``slow_cold_high`` ran from ``make crossings``. The other three
crossings and the two mismatch runs were then started by hand with the same
``signoff sim`` commands and run folders, when the target was changed to run
its crossings at once, and the tables were written by
crossings/crossings_table.py from all six folders.

The untrimmed step error follows the resistor and capacitor models. With bcs
passives (``slow_mos_bcs``) the steps come out about 0.22 dB off and every
branch is trimmed to code 6, and with wcs passives (``fast_mos_wcs``)
they stay within 0.055 dB at code 8. The trimmed error stays within 0.055 dB
over the whole grid of both passives crossings, so codes chosen at 27 C and
1.2 V hold with the passives against the transistors.

The IIP3 mismatch run moves the -12 dB IIP3 by less than 0.2 dB over 20
samples at either corner, far from the 17 dBm limit.

The crossings above were run on the design before the selector search and
before att_core was redrawn, when three corners were locked. The worst point
of the ranges for loss, match and IIP3, slow MOS with slow passives at 85 C
and 1.08 V, is now the locked corner ``slow_hot``, which CI runs for every
row but the trim rows. In the CI run of commit 4490d82 the worst figures of
the RF rows lie there: IIP3 at -12 dB +31.16 dBm, return loss 11.23 dB,
through loss 2.119 dB and input P1dB +10.38 dBm, with att_core extracted.
The crossings were not rerun on that commit.
