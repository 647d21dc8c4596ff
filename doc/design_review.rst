=====================
eldstep design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below gives the case that failed, its
severity, the fix taken or the reason for none, and the test or run that covers
it. The figures in the last column come from the schematic, in the CI run of
commit a6f3a85 unless stated, and each names its bench and corner. A cover
marked "later" is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Selectors in the cancellation sum force fy to about 2 f1, and the -24 dB
       step then drifts 0.21 to 0.29 dB at 85 C and 1.08 V after trim at 27 C.
     - serious
     - Cancellation within the Pi only. Each path's selector switch is sized
       for zero first-order drift of its step against the through path
       (eldstep/sizing.py, doc/sizing_table.txt).
     - Trim bench, rows step_error and step_error_untrimmed over the nine
       supply and temperature points at every corner (worst trimmed error
       0.053 dB, untrimmed 0.163 dB). Drift test in tests/test_sizing.py.
   * - 2
     - Strips of one width but different lengths have end fractions from 5 to
       35 %, and the -24 dB step moves -0.16 dB at -40 C and +0.14 dB at 85 C.
     - serious
     - Every leg and sub-leg of a branch uses strips of one length. The
       strip table is printed by the solver and followed in att_core.
     - Trim bench at -40 and 85 C (step_error).
   * - 3
     - An 8 ohm selector with 2.2 fF/um at COM leaves the through state at
       11.7 dB return loss at slow_cold, under the 12 dB target.
     - serious
     - Selector width and port capacitance chosen as one pair, with a budget
       of 11.5 dB at slow_cold.
     - Sparam bench, row return_loss, every corner and trim codes 0, 8
       and 15 (worst 11.73 dB, slow_cold).
   * - 4
     - With registered trim gates the reset state carries no trim code, and
       -24 dB sits up to 0.8 dB from its trimmed value.
     - serious
     - Each trim gate is the registered shunt enable ANDed with the static
       trim input (rtl/eldstep_dec.sv).
     - Function bench, reset state (function_tt, function). Decoder bench
       check with no clock: later.
   * - 5
     - M1 of the -12 dB branch at half width leaves IIP3 above +20 dBm, so the
       fault cannot fail iip3_m12.
     - serious
     - The fault is aimed at function_tt, where half width moves the step by
       about 5 f1 dB.
     - Fault m1_m12_half_width in signoff/eldstep.toml (function_tt reads
       0.69 dB against 0.5 dB with the fault).
   * - 6
     - The model sees only the switches' drain-source distortion and reads at
       least 4.8 dB above the transistors.
     - serious
     - The model adds the third-order charge of every junction and off switch
       from C-V sweeps.
     - Row model_agreement: later.
   * - 7
     - The iip3 bench over 100 ns at three corners, 20 samples and fault
       reruns alone exceeds 60 core-minutes.
     - serious
     - One beat period (33.3 ns) with a least-squares fit of every tone, each
       trim search in one ngspice session, and the M1 fault on function_tt.
     - CPU times per bench and corner in doc/cpu_time.rst.
   * - 8
     - With the clock running, about 22 clock pins draw 2.6 uA, and an iddq
       bench without the decoder cannot see it.
     - serious
     - The decoder gates its own clock with sg13g2_lgcp_1, and every flop sits
       behind the gate. The iddq bench is to include the decoder as standard
       cells at transistor level.
     - Iddq bench covers the analog macro only. Decoder share: later.
   * - 9
     - Shunts that fall with the series enables let the output rise 11 dB
       above the -24 dB level for about 6 ns.
     - minor
     - Separate shunt enables stay high through the one-cycle break.
     - Settle bench, printed peak gain of each change (overshoot above both
       levels at most 0.034 dB, slow_cold).
   * - 10
     - Reset asserted in the through state turns the -24 dB path on as the
       through path turns off, so both conduct for about 3 ns.
     - minor
     - Accepted, because every shunt enable goes high at reset and the output
       stays at or below the through level.
     - Decoder bench expected outputs: later.
   * - 11
     - R_g C_g of 6 ns gives a bootstrap corner of 53 MHz, not 40 MHz, because
       C_gs is half of C_g in triode.
     - minor
     - The corner is taken as 1/(pi R_g C_g). Settling is budgeted at 74 ns
       at slow_cold.
     - Settle bench, row settling (52.8 ns at slow_cold). Fault
       selector_rhigh_long (184 ns with the fault).

2. Second review
================

A second reading of the plan raised the cases below. Each was run once on the
schematic at the corner named before a fix was chosen.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - Through state with both ports AC-coupled. Nothing but leakage holds the
       ports at 0 V, so a +10 dBm blocker that opens the drain junctions
       leaves them charged. Run at tt with 20 pF coupling and no bleed: the
       ports sat at +343 mV when the blocker ended and still at +306 mV 2 us
       later, which takes that much gate drive from the through switches.
     - serious
     - An rhigh bleed of about 10 kohm from RFIN and from RFOUT to VSS
       (cells/eldstep.spice). The same run then leaves 0.12 mV at tt and
       0.76 mV at slow_cold.
     - Recovery bench, the project's own row recovery_through (at most 10 mV,
       every corner).
   * - 13
     - The quiescent current row would be judged on the synthesised decoder,
       before clock-tree synthesis adds buffers ahead of the clock gate. At
       1.2 V and 50 MHz the 0.5 uA decoder budget allows 8 fF of switched
       capacitance.
     - serious
     - The decoder keeps every flop, the reset synchroniser too, behind its
       clock gate. The iddq bench is to run on the routed netlist with its
       clock wire load, and the flow must not buffer the clock ahead of the
       gate.
     - Not built yet: the decoder's standard-cell netlist and its flow are
       listed in signoff/pending.

3. Design failures found since
==============================

The findings below came from simulation after the review, and each has a note
under notes/.

.. list-table::
   :header-rows: 1
   :widths: 32 34 34

   * - Case
     - Cause and fix
     - Covered by
   * - -24 dB step 0.7 dB too deep at 1 GHz, rising with frequency.
     - The selector's inner gate nodes aliased its gate ports, so no selector
       gate was bootstrapped. Inner nodes renamed.
     - Sparam bench and function bench at tt.
   * - Enable node at 3.28 V in the first co-simulation.
     - A digital node and the analog node behind its 2 kohm shared one name
       once folded to lower case. Digital nodes carry the prefix d\_.
     - Function and settle benches.
   * - Decoder outputs unknown in Icarus with reset low from time zero.
     - A declaration initialiser gives no reset edge. Benches drive rst_n
       from an initial block.
     - Decoder reset test: later.

4. IM3 floor of the two-tone bench
==================================

The iip3 bench fits all four tones, and the other significant products as
nuisance terms, over one beat period of 33.3 ns. Its numerical floor was
measured on a copy of the deck (tests/cases/iip3_floor.sp, run by
``make floor``) in which every switch is a linear conductance of 621 ohm.um,
set by its gate level. The table below compares the copy with the transistors
at tt on the schematic: the transistor figures come from the CI run of commit
a6f3a85, and the floor from ``make floor`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Run
     - Gain at -12 dB
     - IM3 relative to the tones
     - IIP3
   * - Transistors (iip3 bench, tt)
     - -13.389 dB
     - -97.2 dBc
     - +33.6 dBm
   * - Linear switches (make floor)
     - -13.392 dB
     - -162.4 dBc
     - +66.2 dBm

The floor lies 65 dB below the circuit's IM3, against the 10 dB that the
measurement needs, so one beat period is enough.
