=====================================================
eldstep_t: 0 to 21 dB in 3 dB steps with T branches
=====================================================

1. Design
=========

eldstep_t is the T variant of eldstep. It gives 0 to 21 dB of attenuation
relative to its through state in 3 dB steps, eight states that fill the 3-bit
code (code n gives 3n dB), for the same 50 ohm place ahead of the LNA, on the
same 1.2 V supply and corners. It follows the T system of the cancellation
paper (Cheng et al., "A Wideband IM3 Cancellation Technique for CMOS Pi- and
T-attenuators", section II-B and Appendix A). Eight paths lie in parallel
between RFIN and RFOUT, a through path and seven T branches of 3 to 21 dB.
Each T branch has its own series switches, so the variant needs no selector,
and every switch of a path lies inside its own cancellation.

A T branch is a series leg from RFIN to its middle node (M1 at the port,
then R1a), a series leg from the middle node to RFOUT (R1b, then M2 at the
port), and a shunt leg from the middle node to VSS (R3 over M3) with a 4-bit
trim bank at the same fraction. The switches sit at the ports, so that an
off branch shows the ports only the drain of its series switch and none of
its rppd strips. The series gates float through rhigh, as in the Pi macro,
so that they follow the channel at RF. The ports sit at 0 V DC and must be
AC-coupled, with a 10 kohm bleed at each port.

The block diagram is shown below.

.. code-block:: text

                     clk rst_n code[2:0] trim3..trim21[3:0]
                                    |
                          +---------------------+
                          |    eldstep_t_dec    |
                          +---------------------+
                      en[7:0]  sh[7:0]  tg3..tg21[3:0]
                                    |
                          +---------------------+
                          |   gate_drv  x 44    |
                          +---------------------+
                                    |
    RFIN --+-- M0a --+-- M0b ------------------------------+-- RFOUT
           |         M0s (to VSS when off)                 |
           +-- M1 -- R1a --+-- R1b -- M2 ------------------+   3 dB
           |               R3 + M3 + trim (to VSS)          |
           +-- ...  seven T branches, 3 to 21 dB  ... ------+
                                att_t

2. Blocks and ports
===================

The blocks are listed below. The gate buffer is the Pi macro's cell.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - att_t
     - cells/att_t.spice
     - the through path and the seven T branches with their trim banks
   * - gate_drv
     - cells/gate_drv.spice
     - one CMOS buffer, 44 instances
   * - eldstep_t_dec
     - rtl/eldstep_t_dec.sv
     - code map, break-before-make, trim gating, reset, clock gate
   * - eldstep_t
     - cells/eldstep_t.spice
     - top level with bleeds, buffers and estimated wire loads

The ports of eldstep_t are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN, RFOUT
     - analog
     - 50 ohm ports at 0 V DC, AC-coupled
   * - clk
     - input
     - 50 MHz, decoder only
   * - rst_n
     - input
     - asynchronous reset to 21 dB, released through two flops
   * - code[2:0]
     - input
     - state, code n gives 3n dB
   * - trim3 to trim21, 4 bits each
     - input
     - static trim code of each branch, 8 nominal
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The through path is two series switches, M0a and M0b, with a shunt switch
M0s from their middle node to VSS. M0s is on whenever the through path is
off, so that the off through path's two drain capacitances do not couple
RFIN to RFOUT. A single off series switch of 145 um would put about 20 fF
straight across the ports, which at 2.5 GHz leaks a signal only 15 dB below
the output of the 21 dB state.

The shunt leg of every T branch is held on while the branch is off. Its
middle node then sits at ground through R3, and the off M1 and M2 load only
their own port. The shunt gates switch only at reset and for the through
path's M0s, and the trim gates follow each shunt enable, so an off branch
keeps its trim code.

3. Sizing rules
===============

1. Matching. With A the voltage ratio of the branch, the series legs total
   R_x = R_s (1 - A)/(1 + A) each and the shunt leg
   R_y = 2 A R_s / ((1 - A)(1 + A)), switch on-resistance included and the
   trim bank at code 8 (paper, Appendix A). The step is measured against the
   through path, whose two switches lose about 0.9 dB at 1 GHz, so branch n
   is sized for 3n dB plus the through path's loss at tt, 27 C and 1.2 V.
2. Cancellation. M3's width cancels the third-order current of M1 and M2 at
   the load, by the paper's equation 9,
   W_M3 = (1 - A)^(4/3) (A / W_M1^3 + A^3 / W_M2^3)^(-1/3), first between
   ideal ports and then by the solver with the real terminations. Known
   answers for the solver's tests: with W_M1 = W_M2 = 40 um the equation
   gives 19 um at 6 dB and 66 um at 18 dB (paper, section II-B).
3. Drift. M1 and M2 may differ in width. Equal widths fix the ratio of the
   series to the shunt fraction (3.17 at 3 dB down to 0.43 at 21 dB), and
   then the upper steps drift by up to 0.8 dB over temperature and supply,
   in the same direction as the through path, so no through width can null
   them. The solver therefore gives M2 its own fraction of its leg, chosen
   for the least first-order drift of the step against the through path,
   with M3 cancelling and the branch matched at its step. The drift is
   nulled from 3 to 12 dB. From 15 to 21 dB M2 reaches 0.9 of its leg first,
   and about 0.3 to 0.46 dB per unit of on-resistance scale remains, about
   0.13 dB over the range. A matched T whose switches all take one fraction
   of their legs has no drift of its own, which the solver's tests check.
4. Trim. Four binary sub-legs of the shunt leg, each at M3's fraction of its
   own resistance, and code 8 nominal, so the trim moves the step and keeps
   the cancellation. One LSB moves the step by about 0.1 dB.
5. Port width. The off series switches load each port by 0.47 fF/um at
   2.5 GHz and slow_hot, so the sum of series widths at each port is held as
   low as the drift and the cancellation allow. M0a and M0b stay at 145 um.
6. Strips. One strip length per branch, every rppd strip within its current
   rating at +10 dBm, fingers by ng, bodies to VSS.

The drawn widths below come from the solver at tt (``make sizing-t``,
doc/sizing_t_table.txt), with rule 1's targets and the trim. The width of M3
is the shunt switch that is on at code 8, M3 itself and trim switch 3. M1
takes 0.7 of its leg at 3 dB and 0.8 at 6 and 9 dB, which keeps R1a from
needing tens of strips in parallel, and the review's M1 widths from 12 dB
up. The review's first widths, which kept every step within 0.11 dB over
temperature and supply on its schematic, are given beside them for M3.

.. list-table::
   :header-rows: 1

   * - Step
     - W of M1 (um)
     - W of M2 (um)
     - W of M3 (um)
     - W of M3 in the review (um)
   * - 3 dB
     - 87.48
     - 108.46
     - 23.63
     - 16
   * - 6 dB
     - 43.92
     - 64.87
     - 24.84
     - 20
   * - 9 dB
     - 31.98
     - 29.82
     - 26.75
     - 23
   * - 12 dB
     - 56.24
     - 24.25
     - 55.37
     - 51
   * - 15 dB
     - 51.66
     - 20.07
     - 66.90
     - 61
   * - 18 dB
     - 74.55
     - 18.24
     - 106.31
     - 96
   * - 21 dB
     - 139.44
     - 17.05
     - 173.57
     - 164

M0a and M0b are 145 um and M0s 20 um. The branches' M1 switches then put
485 um of drain on RFIN and their M2 switches 283 um on RFOUT, each beside
145 um of M0a or M0b, against 472 and 248 um with the review's widths. Most
of the difference is M2 of the 3 and 6 dB branches, which must be wider to
null their drift once they are sized against the through path.

The IIP3 of the 12 dB state against the width of its M3 is shown in
doc/curve_t_iip3_width.png, from ``make t-m3-sweep`` at commit 695e8ba on the
schematic (doc/t_m3_sweep.txt), as the cancellation paper's Fig. 11(b) does
for its T. M3 and its trim switches are scaled together. At slow_cold the
peak, +29.65 dBm, lies at the drawn width, and at tt the curve is flat from
the drawn width (+32.01 dBm) to 1.15 times it (+32.03 dBm). Half the width
gives +22.07 dBm at tt, and equation 9's 49.9 um lies below the peak at both
corners.

4. Budgets
==========

The budgets below hold at every corner, with att_t on its schematic and the
wire loads estimated. The estimates come from the review's schematic runs of
the widths above with ideal rppd and gate resistors and no wire loads.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Budget
     - Estimate
   * - return loss, 0.4 to 2.5 GHz, every state
     - at least 10 dB
     - 11.0 dB at slow_hot
     - 11.42 dB, through state at 2.5 GHz, slow_hot
   * - through loss at 2.5 GHz
     - at most 3.0 dB
     - 2.0 dB
     - 1.58 dB at slow_hot
   * - IIP3 at 12 dB
     - at least +20 dBm (stretch +26)
     - +26 dBm
     - +29.3 dBm at slow_hot
   * - IIP3 at 12 dB, mismatch minimum
     - at least +17 dBm
     - +23 dBm
     - within 3 dB of nominal
   * - step error after trim
     - within 0.4 dB
     - 0.2 dB drift, 0.1 dB trim, 0.1 dB mismatch
     - 0.11 dB drift at tt
   * - settling within 0.1 dB, slow_cold
     - 100 ns
     - 85 ns
     - 73 ns
   * - quiescent current, static code
     - at most 2 uA
     - 0.7 uA decoder, 0.2 uA buffers
     - 0.75 uA
   * - input P1dB
     - at least 0 dBm (stretch)
     - +5 dBm
     - 

The through state's middle node carries about 99 fF of M0a, M0b and M0s,
which a lumped model of the ports alone leaves out, and which costs about
1 dB of return loss. The IIP3 split gives the branch alone at least +32 dBm
and the off series switches on RFIN at least +29 dBm (+29.4 dBm for 616 um
at ff, 85 C and 1.08 V, simulated). The settling sum is the decoder's two
cycles (40 ns) and four gate time constants of 6 ns, scaled to slow_cold.
The quiescent current is the decoder's clock gate, about 20 flops and 44
leaking buffers, with no buffer on the free-running clock.

5. Decoder
==========

eldstep_t_dec is a second module beside eldstep_dec, so the Pi decoder, its
bench, its reset test and its planted fault stay as they are. Code n selects
the path of 3n dB. When the sampled path differs from the present one, one
break cycle takes every series enable low and turns M0s on, while every
branch's shunt stays on. The new path's series enables rise on the next edge,
and M0s turns off if the new path is the through path. Reset takes the
decoder to 21 dB with every shunt on and holds it without a clock. Each trim
gate is the registered shunt enable ANDed with the static trim input. The
kit's latch clock gate stops the clock whenever the code is static, and every
flop, the reset synchroniser included, is clocked behind it. The gate's
enable stays high until the release has left the synchroniser, as in the Pi
decoder. Without that the synchroniser would wait for the first code change,
which would then take four gated edges and about 113 ns at slow_cold.

The decoder has a self-checking testbench around a reference model, a reset
test that fails on any unknown output, and a co-simulation wrapper. The
wrapper has two input vectors (clock, reset and code; the trim inputs) and
two output vectors (series and shunt enables; trim gates), because ngspice's
Icarus shim holds each port in one 32-bit word and hangs on a wider one
(notes/cosim-port-width.md). The testbench and the settle bench both
release reset with code 7 and then change the code. The decoder is taken
through the OpenROAD flow with the Pi decoder's script, and its routed
netlist feeds the iddq bench.

6. Benches and rows
===================

The configuration variants/eldstep_t.toml, of kind models, holds the four
locked corners and the rows below. Its benches are plain ngspice decks like
the Pi macro's, with the state, the trim code and the tones as ``.param``
lines. It stays outside signoff/ and is run by ``make variant-t``, which
records its table here, until every row passes and CI stays within 30
minutes with it. Until then CI runs its unit tests and its decoder bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
   * - function_tt, function
     - every step within 0.5 dB at tt, 1 dB at every corner, co-simulated decoder
     - all four
   * - step_error
     - within 0.4 dB over supply and temperature after trim at 27 C and 1.2 V
     - tt, slow_cold, fast_hot
   * - iip3_t12, iip3_t12_mismatch
     - at least +20 dBm (stretch +26), mismatch minimum at least +17 dBm
     - all four, mismatch at tt
   * - return_loss
     - at least 10 dB from 0.4 to 2.5 GHz, every state
     - all four
   * - through_il
     - at most 3.0 dB at 2.5 GHz
     - all four
   * - settling
     - within 0.1 dB of the new step in 100 ns from the code change
     - slow_cold
   * - iddq
     - at most 2 uA, static code, decoder cells at transistor level
     - tt
   * - ip1db_t12
     - at least 0 dBm (stretch)
     - all four
   * - decoder_bench, decoder_reset
     - no failed check, no unknown output
     - tt
   * - flow_route, flow_antenna, flow_slack, flow_clock_gate_direct
     - as the Pi decoder's rows
     - the flow's corners

The two-tone bench fits all four tones and the nearby products by least
squares over its window, as the Pi macro's does. A plain projection over one
beat period of 33.3 ns leaks the image terms into the IM3 bins and reads
more than 20 dB low.

The CI time is estimated at 150 core-minutes for the variant alone, and the
Pi macro's configuration takes about 96 core-minutes and 16.8 minutes on 8
cores (CI run of commit c252de4). Both together would take about 31
minutes, so the variant joins CI only when its own benches are timed and
the sum fits. Each bench is timed, and the mismatch samples run as a
make target.

7. Planted faults
=================

The variant's faults are patches applied to a copy by ``make variant-t``.

- M3 of the 12 dB branch at half its width. The trim bank at code 8 carries
  about 15 % of the shunt conductance, so R_y rises by about 40 %, and
  function_tt reads 1.7235 dB against its 0.5 dB limit (section 8).
- M0s left off during the break cycle of the decoder, which fails
  decoder_bench.

8. Results
==========

The make variant-t run of commit 520d46b ended SIGNOFF PASS. Every row is met
at the four locked corners on the schematic, with the wire loads of the top
level estimated, and both planted faults are caught: the half-width M3 gives
1.7235 dB on function_tt, and M0s left off in the break cycle gives 375 failed
checks on decoder_bench. slow_hot is the worst corner of the RF rows, with
+27.21 dBm of IIP3 in the 12 dB state, 10.84 dB of return loss and 1.492 dB
of through loss. The return loss there misses the 11.0 dB budget of section 4
by 0.16 dB, and lies 0.58 dB under the review's 11.42 dB estimate. That
estimate had ideal rppd and gate resistors and no wire loads, while this run
has the kit's resistors, the estimated 13.8 fF on each port and 35 um more of
M2 on RFOUT (section 3). Which of these costs the 0.58 dB was not run
(notes/t-return-loss-budget.md). The IIP3 lies below the review's +29.3 dBm
estimate but above the +26 dBm budget. Settling, 78.77 ns at slow_cold, is within its 85 ns budget, and the
quiescent current, 0.69 uA, is within its 0.9 uA.

The benches of that run took 7970 s of CPU, about 133 core-minutes, against
about 96 for the Pi macro's configuration (doc/cpu_time.rst). Its spec check
took 784 s and its fault reruns 172 s of wall time on 8 cores. Both
configurations together would take about 33 minutes of CI, over the 30
minutes aimed at, so the variant stays outside signoff/ and CI runs its unit
tests and its decoder bench (``make variant-t-decoder``).

The table below is written by ``make variant-t`` from its sign-off run.

.. begin variant results

Generated by ``doc/characteristics.py`` from the make variant-t run of commit 520d46b.

.. list-table::
   :header-rows: 1
   :widths: 16 30 10 9 9 14 12 8

   * - Row
     - Parameter
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
     - Status
   * - function_tt
     - reset state and every code, decoder co-simulated: largest deviation of a step from 3n dB at 1 GHz, untrimmed
     - <= 0.5 dB
     - 0.0461
     - 0.0461
     - tt
     - schematic, estimated wire loads
     - met
   * - function
     - reset state and every code, decoder co-simulated: largest deviation of a step from 3n dB at 1 GHz, untrimmed, every corner
     - <= 1 dB
     - 0.0461
     - 0.1248
     - slow_hot
     - schematic, estimated wire loads
     - met
   * - step_error
     - every step within 0.4 dB of 3n dB at 1 GHz across supply and temperature, with trim codes chosen at 27 C and 1.2 V
     - <= 0.4 dB
     - 0.0428
     - 0.1272
     - slow_cold temp=-40 vdd=1.32
     - schematic, estimated wire loads
     - met
   * - step_error_untrimmed
     - error before trim (mid trim code), reported beside the trimmed error
     - reported
     - 0.0472
     - 0.0325 to 0.1247
     - 
     - schematic, estimated wire loads
     - reported
   * - iip3_t12
     - two-tone IIP3 in the 12 dB state, tones of -15 dBm at 1.00 and 1.03 GHz
     - >= 20 dBm
     - 32.01
     - 27.21
     - slow_hot
     - schematic, estimated wire loads
     - met
   * - iip3_t12_mismatch
     - minimum IIP3 in the 12 dB state over a fixed-seed mismatch run
     - >= 17 dBm
     - 
     - 31.89
     - tt sample 1
     - schematic, estimated wire loads
     - met
   * - return_loss
     - input return loss from 0.4 to 2.5 GHz in every state
     - >= 10 dB
     - 11.25
     - 10.84
     - slow_hot
     - schematic, estimated wire loads
     - met
   * - through_il
     - through insertion loss at 2.5 GHz
     - <= 3 dB
     - 1.187
     - 1.492
     - slow_hot
     - schematic, estimated wire loads
     - met
   * - settling
     - output within 0.1 dB of the new step after a code change, transistors with the co-simulated decoder
     - <= 100 ns
     - 
     - 78.77
     - slow_cold
     - schematic, estimated wire loads
     - met
   * - iddq
     - quiescent supply current with a static code, the decoder's cells at transistor level with the clock running
     - <= 2 uA
     - 0.6899
     - 0.6899
     - tt
     - schematic, decoder cells
     - met
   * - iip3_t12_stretch
     - stretch: IIP3 in the 12 dB state, 1 GHz
     - >= 26 dBm
     - 32.01
     - 27.21
     - slow_hot
     - schematic, estimated wire loads
     - stretch, met
   * - ip1db_t12
     - stretch: input 1 dB compression point in the 12 dB state, 1 GHz
     - >= 0 dBm
     - 10.83
     - 9.19
     - slow_hot
     - schematic, estimated wire loads
     - stretch, met
   * - decoder_bench
     - self-checking bench around the reference model: failed checks
     - <= 0
     - 0
     - 0
     - tt
     - decoder RTL in Icarus
     - met
   * - decoder_reset
     - reset test in Icarus: outputs that are unknown after reset
     - <= 0
     - 0
     - 0
     - tt
     - decoder RTL in Icarus
     - met
   * - flow_route
     - decoder through the stock OpenROAD flow: violations after detailed routing
     - <= 0
     - 0
     - 0
     - tt
     - routed decoder
     - met
   * - flow_antenna
     - decoder through the stock OpenROAD flow: antenna violations
     - <= 0
     - 0
     - 0
     - tt
     - routed decoder
     - met
   * - flow_slack
     - worst setup and hold slack of the routed decoder at the slow and fast corners
     - >= 0 ns
     - 0.1904
     - 0.1904
     - tt
     - routed decoder
     - met
   * - flow_derate
     - on-chip variation derate applied to the slack above
     - >= 5 %
     - 5
     - 5
     - tt
     - routed decoder
     - met
   * - flow_clock_gate_direct
     - cells between the clk port and the clock gate's CLK pin of the routed decoder
     - <= 0
     - 0
     - 0
     - tt
     - routed decoder
     - met

.. end variant results
