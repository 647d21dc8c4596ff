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
that names a later run gives its figure there.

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
       (row decoder_bench) and reset test (row decoder_reset) check the trim
       gates in reset with no clock: 0 failures and 0 unknowns over 3292 and
       50 checks (signoff sim decoder_tb, commit df94da4).
   * - 5
     - M1 of the -12 dB branch at half width leaves IIP3 above +20 dBm, so the
       fault cannot fail iip3_m12.
     - serious
     - The fault is aimed at function_tt, where half width moves the step by
       about 5 f1 dB.
     - Fault m1_m12_half_width in signoff/eldstep.toml: function_tt reads 0.6776 dB against 0.5 dB on the extracted core (CI run of commit 4490d82). The same patch moves the model's -12 dB step from 11.982 to 12.671 dB, its IIP3 from +35.04 to +30.21 dBm and the branch alone from +39.57 to +29.61 dBm (make fault-model at commit 3a77da9, doc/fault_model.txt).
       0.69 dB against 0.5 dB with the fault).
   * - 6
     - The model sees only the switches' drain-source distortion and reads at
       least 4.8 dB above the transistors.
     - serious
     - The model adds the third-order charge of every junction and off switch
       from C-V sweeps.
     - Row model_agreement: 0.99, 1.30 and 2.46 dB at tt, slow_cold and
       fast_hot (model bench, working tree of commit 70634bd).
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
     - Iddq bench with the decoder as standard cells at transistor level and
       its clock running: 0.680 uA at tt, 0.661 uA of it the decoder (signoff
       sim iddq, commit df94da4).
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
     - Decoder bench (row decoder_bench), reset asserted in every state
       against the reference model: 0 failures.
   * - 11
     - R_g C_g of 6 ns gives a bootstrap corner of 53 MHz, not 40 MHz, because
       C_gs is half of C_g in triode.
     - minor
     - The corner is taken as 1/(pi R_g C_g). Settling is budgeted at 74 ns
       at slow_cold.
     - Settle bench, row settling (52.8 ns at slow_cold). Fault
       selector_rhigh_long (184 ns with the fault).

2. Port and current cases
=========================

A further reading of the plan raised the cases below, numbered R1 and R2 here.
Each was run once on the schematic at the corner named before a fix was
chosen.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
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
   * - R2
     - The quiescent current row would be judged on the synthesised decoder,
       before clock-tree synthesis adds buffers ahead of the clock gate. At
       1.2 V and 50 MHz the 0.5 uA decoder budget allows 8 fF of switched
       capacitance.
     - serious
     - The decoder keeps every flop, the reset synchroniser too, behind its
       clock gate. The iddq bench is to run on the routed netlist with its
       clock wire load, and the flow must not buffer the clock ahead of the
       gate.
     - Flow bench: no cell between the clk port and the clock gate in the
       routed decoder (own row flow_clock_gate_direct), routed clock net
       6.9 fF against the 45 fF of the iddq bench.

3. Review of the plan for corners, layout, model and logic
==========================================================

The second round of review and the repairs taken before the core was drawn
(items a to d) are listed below. The figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - Capacitance-only extraction makes VSS one ideal node, so resistance shared by a branch's input and output shunt returns (0.1 ohm moves the -24 dB step by 0.14 dB) is invisible.
     - serious
     - Each shunt leg returns on its own TopMetal1 strap to its own VSS pin (layout/att_core.py).
     - make vss-return connects the drawn metal without the substrate and finds eight separate VSS nets, so the shared resistance is 0 ohm against 0.02 ohm (doc/rc_check.rst). The RC check waits for the drawn macro, whose VSS star joins the returns in metal, and stands in signoff/pending as a part not built yet (finding g of section 6).
   * - 13
     - With att_core drawn, the M1 fault patches a cell that no bench simulates.
     - serious
     - The layout script reads every size from the cell, and the fault's build is make extracted, which redraws and re-extracts the core. The patch is regenerated on the new sizes.
     - Fault m1_m12_half_width in signoff/eldstep.toml: function_tt reads 0.792 dB against 0.5 dB on the extracted core (CI run of commit 6b99aea). The same patch moves the model's -12 dB step from 12.094 to 12.784 dB and its IIP3 from +33.47 to +28.98 dBm (model bench at tt, signoff sim on a clone of commit 3592f88 with the patch applied and make all rerun).
   * - 14
     - Agreement on the macro's IIP3 cannot show that the model's cancellation is right.
     - serious
     - The model bench is to compare the -12 dB branch alone and the untrimmed steps as well.
     - Model bench, own rows model_core_agreement (at most 3 dB) and model_step_agreement (at most 0.1 dB): 1.947, 2.472 and 2.017 dB at tt, slow_cold and fast_hot, and within 0.0088 dB (CI run of commit 811fd49, model against the extracted core, with the off switches' subthreshold current modelled). The first model read 4.00 dB at fast_hot (notes/model-core-agreement.md).
   * - 15
     - The selectors' wire loads stay estimated while the drawn core sets their length.
     - serious
     - The loads are computed from the drawn core's port positions (cells/eldstep.spice and the selector cells), see item d.
     - Sparam bench at every corner with the extracted core: return loss 11.685 dB and through loss 1.825 dB at slow_cold (CI run of commit b0ad448).
   * - 16
     - The passives-against-transistors crossings at 27 C and 1.2 V read only the trim residual.
     - serious
     - The trim bench runs its whole supply and temperature grid at both passives crossings (make crossings).
     - doc/crossings.rst with att_core extracted (make crossings from commit 0b4c93f): trimmed step error within 0.0402 dB (ss with bcs) and 0.0543 dB (ff with wcs) over the grid.
   * - a
     - Settling was counted from the decoder's sampling edge, 18 ns after the code moved (52.8 ns against 70.8 ns from the code).
     - serious
     - Counted from the code input's vdd/2 crossing, every move half a nanosecond after a rising clock edge. A unit test moves the code by a known 4 ns.
     - Settle bench, row settling: 72.25 ns at slow_cold on the schematic (signoff sim settle, commit 77cd66c) and 71.54 ns with att_core extracted (CI run of commit b0ad448).
   * - b
     - Cell comments cited the plan's rule numbers.
     - minor
     - Each comment gives the reason itself.
     - grep for rule numbers in cells/, eldstep/sizing.py and doc/sizing_table.txt finds none.
   * - c
     - Resistor arrays were set by a 7.4 to 7.6 um trim unit strip, 8177 um2 of rppd.
     - minor
     - The solver chooses each branch's strip length for the least drawn area within 0.002 dB of temperature drift, 1477 um2 in all at 1.28 to 1.31 um. Once every strip was held within its current rating (section 4), 2175 um2 at 1.31 to 1.685 um.
     - doc/sizing_table.txt section 7, schematic: step_error 0.055 to 0.023 dB, return_loss 11.73 to 11.78 dB, step_error_mismatch 0.052 to 0.059 dB over 10 samples.
   * - d
     - Selector wire loads were not taken from the drawn core.
     - serious
     - Each core-to-selector wire, the through wire and COM are computed from the port positions and TopMetal1's capacitance per um, with the arithmetic beside each capacitor.
     - Sparam bench at every corner with the extracted core (CI run of commit b0ad448): worst return loss 11.685 dB, through loss 1.825 dB, both at slow_cold.

4. Design failures found since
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
     - Decoder reset test (row decoder_reset), which also drives the
       registers unknown with the clock low, high and stopped.
   * - Main shunt strips at up to 10 mA peak at +10 dBm, over the rppd
       rating of 1.2 mA/um and the head Metal1 rating of 1 mA/um.
     - Strip count and width came from resistance and area alone. The solver
       now holds every strip within both ratings and chains a main leg's
       strips in series at the branch's one length.
     - layout/att_core.py reports no strip over its rating. Sparam and iip3
       benches on the redrawn extracted core at slow_cold: return loss
       11.635 dB, iip3_m12 +28.71 dBm (signoff sim on commit 0b4c93f).
   * - Port buses on 10 um of Metal2 put 53 to 75 fF on each core port.
     - Port buses moved to TopMetal1, 2 um wide for the same current.
     - Extraction of att_core (att_core.wiring_fF) and the sparam bench.
   * - Implant slivers between parallel rppd strips failed pSD.b and EXTB.b.
     - One pSD and one EXTBlock box over each whole row.
     - signoff's DRC of att_core in every CI run.
   * - TopVia1 snapped 2.5 nm over its Metal5 pad edge (TV1.c).
     - Via arrays are fitted with 5 nm more than the enclosure.
     - signoff's DRC of att_core in every CI run.
   * - The planted trim swap first left a drain open instead of swapping.
     - Every sub-leg track runs over the whole bank of switches.
     - Fault att_core_trim_swap fails LVS with the chains interchanged.
   * - The function bench on the extracted core stalled past 30 minutes.
     - KLU solver, and parallel fingers and strips merged with every
       capacitor kept (make extracted).
     - Every bench of signoff/eldstep.toml in CI.
   * - Ports charged to +0.3 V after a +10 dBm blocker in the through state.
     - A 10 kohm rhigh bleed from each port to VSS.
     - Project row recovery_through at every corner.
   * - Decoder drew 0.66 uA with its clock gated, over its 0.5 uA share.
     - The kit's latch clock gate toggles inside on every clock cycle. No
       fix, because the kit has no smaller clock gate and the row holds.
     - iddq bench with the decoder as standard cells at transistor level:
       0.680 uA against 2 uA at tt.
   * - The model read the -12 dB branch alone 2.1 to 4.0 dB high.
     - The off selector switches across the branch ports conduct in
       subthreshold at fast_hot, and the model carried off switches as
       charges only. Their DC current is now swept and modelled, and the
       series switch's gate charge is added as well.
     - Row model_core_agreement, 1.95 to 2.47 dB at the three corners (CI run of commit 811fd49).
   * - Seven of eight shunt legs hung from the VSS port through substrate
       resistance in the RC extraction.
     - None in the drawing. Magic joins the eight VSS pins only through the
       substrate. The RC check waits for the drawn macro, and make
       vss-return finds no shared return metal.
     - doc/rc_check.rst.
   * - IIP3 of the -6, -18 and -24 dB states 1.2 to 1.6 dB lower at slow_hot
       after the selector search and the redrawing.
     - Likely the search, which ranked designs by the -12 dB IIP3 alone and narrowed the
       other paths' input switches. No fix yet. Every state stays above
       +20 dBm.
     - make states at commit c873686 (doc/states_table.txt).

5. IM3 floor of the two-tone bench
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

6. Review of the plan beyond the specification
==============================================

The third round of review read the plan for the work beyond the
specification (the worst point as a corner, att_core redrawn, the selectors'
IM3, the macro drawn whole, the T variant and the goals) with the measured
figures of the landed design. Findings 17 to 25 are its own, and findings e
to g came from a review of the landed design against the same plan. They are
listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - Through state at 2.5 GHz at slow_hot. The landed widths give 11.19 dB of return loss, and no scaling of the selectors reaches the 11.5 dB budget (widening the through path's switches alone reaches about 11.4 dB).
     - serious
     - The budget at slow_hot is 11.0 dB, and the selector search may not lower any corner's return loss by more than 0.2 dB.
     - Row return_loss at slow_hot, 11.23 dB against 10 dB, and stretch row return_loss_goal, missed there at 11.235 dB (CI run of commit 4490d82). The search moved no corner by more than 0.16 dB (doc/selector_search.rst).
   * - 18
     - The input selector's COM node alone gives +32.4 dBm at fast_hot and at ff, 85 C, 1.08 V from the off switches' nonlinear capacitance, so +33 dBm cannot be reached and a search at slow_hot alone moves the worst point unseen.
     - serious
     - The search maximises the minimum IIP3 over the four locked corners and ff at 85 C and 1.08 V, after the model's off-switch term is checked at fast_hot. The goal is +31 dBm extracted at every corner.
     - Rows iip3_m12 at every corner, +31.16 dBm at slow_hot to +34.87 dBm at tt (CI run of commit 4490d82). The node check of doc/selector_search.rst, section 2, found the model's off-switch term 1.1 dB high at fast_hot.
   * - 19
     - A selector switch 1.86 times wider on the same rhigh takes settling to about 102 ns.
     - minor
     - Each gate rhigh scales as 1/W in the search, and the settle bench is part of the transistor confirmation.
     - Row settling, 70.63 ns at slow_cold (CI run of commit 4490d82).
   * - 20
     - The output selector of the -12 dB path carries a quarter of the input's current, and one mirrored selector cell forbids a narrower one.
     - minor
     - Input and output selectors may differ, each from its own cell.
     - cells/selector_in.spice and cells/selector_out.spice, simulated by every bench of the CI run of commit 4490d82.
   * - 21
     - Two selectors each at a 1.5 dB row give the macro 3.0 dB of through loss and 9.74 dB of return loss at slow_hot while both block rows pass.
     - minor
     - The selector's own row is at most 1.1 dB at every corner. It comes with the drawn selector.
     - Not built yet. The selector is still schematic, and its row stands in signoff/pending under macro_drawn.
   * - 22
     - Return loss 14 dB, P1dB +15 dBm and settling 50 ns lie beyond the on-resistance, the drain junction clamp near -0.85 V and the decoder's 40 ns of latency.
     - minor
     - Dropped from the goals. The stretch rows are IIP3 +31 dBm, return loss 11.4 dB and through loss 2.0 dB at every corner.
     - Stretch rows iip3_m12_goal, return_loss_goal and through_il_goal in signoff/eldstep.toml, printed by every run.
   * - 23
     - The kit's latch clock gate alone takes about 0.64 uA at 50 MHz against a decoder share of 0.5 uA, and a flop on the free-running clock would add 1.33 uA.
     - minor
     - The decoder's share is 0.7 uA. All 15 flops, the two of the reset synchroniser included, are clocked from the gated clock (notes/decoder-clock-gate-current.md).
     - Row iddq, 0.6804 uA against 2 uA at tt with the decoder's cells at transistor level and the clock running (CI run of commit 4490d82).
   * - 24
     - A fourth corner adds about a third to CI's 17 minutes.
     - minor
     - The trim rows skip slow_hot, whose nine points would repeat slow_cold's, and CI is measured bench by bench (doc/cpu_time.rst).
     - The CI run of commit 4490d82 took 28.5 minutes on 8 cores, and later ones up to 34.6 minutes. With the strip chains of the extraction joined, the CI run of commit c252de4 took 16.8 minutes, timed bench by bench in doc/cpu_time.rst.
   * - 25
     - A variant with pending rows inside signoff/ would stop every release of the Pi macro.
     - minor
     - The T variant keeps its own configuration outside signoff/ until every row passes.
     - variants/eldstep_t.toml, run by make variant-t outside signoff/. Its run of commit 520d46b ended SIGNOFF PASS with every row met on the schematic, and CI runs its unit tests and decoder bench.
   * - e
     - The worst point of the specified ranges (slow MOS, 85 C, 1.08 V) was never simulated, and there the return loss is 11.19 dB, under the plan's own budget.
     - serious
     - slow_hot is a locked corner, and every row that runs at every corner runs there. The trim rows skip it with their reason.
     - The CI run of commit 4490d82 runs every row that runs at every corner at slow_hot. The worst figures of function, iip3_m12, return_loss, through_il and ip1db_m12 lie there, and every row is met.
   * - f
     - The drawn core covered 109,969 um2 for about 4,200 um2 of devices, because every inner node of a strip chain had its own full-row Metal2 track and every shunt leg was one long row.
     - minor
     - Redrawn with each leg's strips folded into an array, Metal1 links between neighbouring heads, the trim sub-legs in common-centroid order with dummies, and the metal sized for the RMS current at +10 dBm (notes/att-core-area.md).
     - signoff/eldstep_core.toml in every CI run: att_core.area_um2 = 14846 with DRC and LVS clean (CI run of commit 4490d82). notes/att-core-area.md compares both drawings at four corners, and no figure moved by more than 0.3 dB of return loss or 1 dB of IIP3.
   * - g
     - The rc_check row of signoff/pending blamed the tool, although Magic had extracted what was drawn. On att_core alone the eight shunt returns meet only in the substrate, and the RC netlist hangs seven of them from the VSS port through 5 to 919 ohm.
     - minor
     - The row now names a part not built yet, the drawn macro, whose VSS star joins the returns in metal and where the RC check will run. doc/rc_check.rst gives the present drawing's figures.
     - doc/rc_check.rst, a nodal solve of the RC netlist of the drawing of commit 9367603, and make vss-return, which finds eight separate VSS metal nets.

7. Review of the plan of the T variant
======================================

The plan of eldstep_t (doc/variant_t.rst) was reviewed with only the
specification, the plan of the Pi macro and that document. The review ran
schematic decks of the plan's widths with the kit's transistors, ideal rppd
and gate resistors and no wire loads, and worked the rest by hand. Its
findings and the fixes taken into the plan are listed below, each with the
row of the variant that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - With M1 equal to M2, equation 9 fixes each branch's fraction ratio, and at tt the 21 dB step moves by -0.74 and +0.61 dB at 85 C and 1.08 V and at -40 C and 1.32 V, in the same direction as the through path, so no through width can null it.
     - serious
     - M2 takes its own fraction, chosen for the least drift (rule 3 of the plan). The review's widths kept every step within 0.11 dB on its schematic.
     - Solver tests test_t_branch_nulls_its_drift_with_m2 and test_t_branch_of_21_db_keeps_a_bounded_drift. Row step_error of the variant, 0.1272 dB at worst against 0.4 dB (make variant-t run of commit 520d46b).
   * - T2
     - Branches sized for 10^(-3n/20) miss their steps by 0.65 to 0.86 dB untrimmed, because the step is measured against the through path, which alone carries M0a and M0b. function_tt would fail at code 8 without any fault.
     - serious
     - Branch n is sized for 3n dB against the through path (rule 1). The solver's step is already relative to the through path.
     - Solver test test_solved_t_branch_is_matched_and_cancelled. Row function_tt of the variant, 0.0461 dB at code 8 (make variant-t run of commit 520d46b).
   * - T3
     - The through state's return loss at slow_hot is 10.42 dB on the schematic, against the 11.5 dB estimated, because the through path's middle node carries 99 fF and each off switch 0.47 fF/um. Widening the through switches to 240 um gives 9.49 dB.
     - serious
     - M0a and M0b stay at 145 um, and the unequal widths of T1 cut the series width to 472 um at RFIN and 248 um at RFOUT (11.42 dB at slow_hot on the review's schematic).
     - Row return_loss of the variant, 10.84 dB at slow_hot (make variant-t run of commit 520d46b). The 10 dB limit is met and the 11.0 dB budget missed by 0.16 dB. The drawn widths put 485 um of M1 on RFIN and 283 um of M2 on RFOUT, and the run has the kit's resistors and 13.8 fF of estimated wire on each port, which the review's 11.42 dB left out (notes/t-return-loss-budget.md).
   * - T4
     - With the reset synchroniser behind a clock gate that opens only on a code change, the first change after reset takes four gated edges and about 113 ns at slow_cold.
     - serious
     - The gate's enable stays high until the release has left the synchroniser, as in the Pi decoder, and both the decoder testbench and the settle bench release reset with code 7 and then change the code.
     - Rows decoder_bench (0 failures in 5423 checks) and settling (78.77 ns at slow_cold) of the variant (make variant-t run of commit 520d46b).
   * - T5
     - The off series switches on RFIN alone give +29.4 dBm at ff, 85 C and 1.08 V, under their +30 dBm share.
     - minor
     - Their share is +29 dBm. The +26 dBm budget of the whole state holds (+28.2 dBm at slow_hot with the plan's widths, +29.3 dBm with those of T1).
     - Row iip3_t12 of the variant, +27.21 dBm at slow_hot, and +31.89 dBm at worst over 20 mismatch samples at tt (make variant-t run of commit 520d46b).
   * - T6
     - A plain projection over one 33.3 ns beat period leaks the image terms into the IM3 bins and read +6.0 dBm where a 100 ns window read +28.2 dBm.
     - minor
     - The variant's two-tone bench fits every tone and product by least squares, as the Pi's does (section 5 of this document).
     - make floor on the Pi bench. The variant's iip3 deck uses the same post script; make t-m3-sweep at commit 695e8ba gives the IIP3 against the width of M3 (doc/t_m3_sweep.txt).
   * - T7
     - The planted M3 fault moves the step 1.4 to 1.6 dB, not 1.9 dB, because the trim bank carries 15 % of the shunt conductance, and the new decoder had no fault.
     - minor
     - The plan gives the fault's true size and adds a decoder fault (M0s left off during the break).
     - Both faults of the variant are caught: function_tt 1.7235 dB with M3 at half width, decoder_bench 375 failures with M0s off in the break (make variant-t run of commit 520d46b).
   * - T8
     - The iddq row needs the decoder's routed cells, and the plan had no flow for the new decoder.
     - minor
     - The new decoder goes through the OpenROAD flow with the Pi decoder's script and gets its flow rows.
     - The variant's flow rows (0 route and antenna violations, 0.1904 ns of slack) and row iddq, 0.69 uA (make variant-t run of commit 520d46b).
   * - T9
     - The CI estimate left out the Pi configuration on the same 8 cores, about 26 minutes of simulation with both.
     - minor
     - The variant joins CI only when both configurations fit, and its mismatch samples run as a make target. CI took 16.8 minutes with the Pi alone in the run of commit c252de4 (doc/cpu_time.rst).
     - doc/cpu_time.rst, sections 2 and 3: about 133 core-minutes for the variant's benches (make variant-t run of commit 520d46b), so it stays outside CI.

8. Review of the selectors for every state, the input rating and the returns
============================================================================

The fourth round of review ran the landed design at slow_hot (findings 26
and 27) and read the plan for the macro drawn whole (findings 28 to 31).
Finding 32 changed the plan's own budget for the drawn selector when its row
was locked. The findings and the fixes taken are listed below. Figures come
from the CI run of commit 426481c unless another run is named, with att_core
extracted and the selectors and buffers schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 26
     - The first selector search narrowed the -6, -18 and -24 dB input switches, each of which carries the whole input current when its state is on. At slow_hot those states gave +27.18, +25.00 and +23.89 dBm against +31.16 dBm at -12 dB, and no row ran outside -12 dB.
     - serious
     - A second search maximised the lowest IIP3 over the four attenuating states at five corners with the first search's constraints, and the -24 dB branch takes fy 0.1416 so that its shunt switches cancel part of its selectors' IM3 (doc/selector_search.rst, sections 9 and 10). The -12 dB state gives up about 2 dB, because on the grid every design that keeps it near +31 dBm leaves another state at +27.1 dBm or less with the return loss at its floor.
     - Row iip3_every_state_slow_hot, at least +26 dBm in the -6, -12, -18 and -24 dB states at slow_hot, lowest +28.45 dBm in the -24 dB state. make states gives every state at every corner (doc/states_table.txt). The -12 dB goal of +31 dBm is missed at slow_hot and stands in signoff/pending.
   * - 27
     - At +10 dBm and slow_hot the through state was 1.53 dB compressed and the -12 dB step read 0.70 dB off, while the datasheet let every row hold up to +10 dBm.
     - serious
     - +10 dBm stays the absolute maximum rating. The p1db bench prints P0.1dB beside P1dB from the same sweep, and the datasheet gives a maximum operating input of +1 dBm, at or below the lowest P0.1dB over every state and corner. The plan took it at slow_hot (+4.17 dBm, through state), but the through state compresses earlier at fast_hot (+1.77 dBm, notes/operating-input-fast-hot.md).
     - Row operating_input_through, the through state's P0.1dB at least +1 dBm at slow_hot and fast_hot. Every state's P0.1dB at every corner in doc/states_table.txt (make states at commit 23af994).
   * - 28
     - With every shunt return on one VSS pin, 0.5 nH of common ground moved the -24 dB step by 0.95 dB at 1 GHz, beyond the trim range.
     - serious
     - The shunt and trim switch sources of the input legs and the input bleed return on VSSI, the output side on VSSO, and bodies, resistor substrates, selectors and buffers stay on VSS. In the drawing the returns touch only n+ sources and metal, and the body taps sit on their own VSS metal, so the extraction keeps the three nets apart (notes/split-returns-substrate.md).
     - LVS of signoff/eldstep_core.toml with VSSI, VSSO and VSS apart, and make vss-return (4 VSSI, 4 VSSO and 8 VSS tap nets, no shared metal). Row ground_step_24 on the ground bench at tt with 0.5 nH on each pin and 50 pH common: 0.047 dB against 0.2 dB at 1 GHz. At 2.5 GHz the same model moves the step 0.45 dB, and the pins' own inductance sets most of it, so the datasheet limits each pin rather than the common path (doc/ground_sweep.txt, notes/ground-step-2g5.md).
   * - 29
     - A step comparison of the capacitance-only and RC netlists fails on a correct ground star, because the through wire alone lowers the through state by 0.107 dB.
     - minor
     - With the returns on separate nets, shared return metal fails LVS. layout/att_core.py prints each RF wire's and each return's resistance from its squares and the kit's sheet resistances, and fails above 1 ohm in a return.
     - make layout in every CI build: returns 0.234 to 0.330 ohm, RF wires 0.345 to 0.451 ohm in att_core. make rc-check on the drawn macro stays in signoff/pending (rc_check).
   * - 30
     - CI took 117 CPU-minutes, about 58 minutes on 2 cores, before the every-state row, the ground bench and the drawn macro were added.
     - minor
     - CI is held to 30 minutes on 8 cores and 150 CPU-minutes. Only the slow_hot row of every state joins CI, and make states runs every state at every corner outside it.
     - doc/cpu_time.rst, timed bench by bench: 17.6 minutes on 8 cores and 92.7 CPU-minutes.
   * - 31
     - The search held return loss at its 11.0 dB floor, and the drawn wires come after it.
     - minor
     - The top level's estimated wire loads stay in the search netlist, and were read again from the redrawn core (notes/core-outline-height.md). The drawn loads are held within 20 % of these estimates when the top level is drawn.
     - Row return_loss at slow_hot, 11.085 dB on the adopted design. The check of the drawn loads comes with the drawn top level (macro_drawn in signoff/pending).
   * - 32
     - The search narrowed the input through switch to 73.65 um, which gives 1.06 dB from COM to P0 at 2.5 GHz at slow_hot, and a 1.1 dB row would stop the drawing rather than guard the macro.
     - minor
     - The locked row is at most 1.2 dB for each selector, and the macro's own return-loss and through-loss rows guard the rest.
     - Locked rows selector_in_il and selector_out_il, not built yet, in signoff/pending until the selectors are drawn.
