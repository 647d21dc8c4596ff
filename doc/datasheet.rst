eldstep: 0 to 24 dB step attenuator for IHP SG13G2
===================================================

1. Design
---------

eldstep is a trimmed 50 ohm step attenuator for the receive path of a
sub-3 GHz transceiver, placed between the antenna filter and the LNA. It
gives 0, 6, 12, 18 or 24 dB of attenuation relative to its through state, on
one 1.2 V supply, with every device an sg13_lv transistor, an rppd resistor or
an rhigh resistor.

The signal takes one of five paths. An input selector of series switches
connects RFIN to a through wire or to one of four Pi branches, and an output
selector connects the same path to RFOUT. Each Pi branch is sized for IM3
cancellation after Cheng et al., "A Wideband IM3 Cancellation Technique for
CMOS Pi- and T-attenuators" (section II-A and Appendix A): the third-order
drain-source current of its series switch cancels that of its two shunt
switches at the load, so a high IIP3 comes without wide switches. Each shunt
leg carries a 4-bit binary trim bank whose switches sit at the same fraction
of their leg's resistance as the main switch, so a trim code moves the step and
leaves the cancellation in place. A synthesisable decoder turns a 3-bit code
into path enables with break-before-make, and CMOS buffers drive the switch
gates. The series gates are fed through rhigh resistors, so that they follow
the channel at RF.

The block diagram is shown below.

.. code-block:: text

                     clk rst_n code[2:0] trim6..trim24[3:0]
                                    |
                          +---------------------+
                          |     eldstep_dec     |
                          +---------------------+
                       en[4:0]  sh[3:0]  tg6..tg24[3:0]
                                    |
                          +---------------------+
                          |   gate_drv  x 25    |
                          +---------------------+
                                    |
              +------------+                          +------------+
    RFIN ----o| selector_in|--P0 ---- through ------- |selector_out|o---- RFOUT
              |            |--P6  [ Pi -6 dB  + trim ]|            |
              |            |--P12 [ Pi -12 dB + trim ]|            |
              |            |--P18 [ Pi -18 dB + trim ]|            |
              |            |--P24 [ Pi -24 dB + trim ]|            |
              +------------+        att_core          +------------+

The four Pi branches and their trim banks form the drawn core att_core,
shown below (``make layout-png``). It passes the kit's DRC deck and LVS, and
every figure of section 6 that names the extracted core was simulated on its
Magic extraction with every capacitor kept. The shunt legs of each branch's
input side return on VSSI and those of its output side on VSSO, each leg on
its own strap that touches only n+ sources and metal, while the switch
bodies and resistor substrates sit on VSS with their own taps. LVS checks
that the three grounds stay apart.

.. image:: att_core_layout.png
   :width: 60%

2. Pins
-------

The macro's pins are listed in the table below. The decoder's pins are
digital and run on the same 1.2 V supply. VSSI, VSSO and VSS are separate
nets inside the macro and must reach the board's ground on separate paths
(section 8).

============== ========= =====================================================
Pin            Direction Function
============== ========= =====================================================
RFIN           analog    RF input, 50 ohm, at 0 V DC
RFOUT          analog    RF output, 50 ohm, at 0 V DC
VDD            supply    1.2 V for the gate buffers and the decoder
VSS            supply    ground of the buffers, selectors, bodies and substrate
VSSI           supply    return of the input-side shunt legs and input bleed
VSSO           supply    return of the output-side shunt legs and output bleed
clk            input     50 MHz clock of the decoder
rst_n          input     asynchronous reset, active low, to -24 dB
code[2:0]      input     attenuation code, synchronous to clk
trim6[3:0]     input     trim code of the -6 dB branch, static
trim12[3:0]    input     trim code of the -12 dB branch, static
trim18[3:0]    input     trim code of the -18 dB branch, static
trim24[3:0]    input     trim code of the -24 dB branch, static
============== ========= =====================================================

3. Operating conditions
-----------------------

Every row of section 6 except iddq holds over the conditions below, with
VSSI, VSSO and VSS on an ideal ground except in the row ground_step_24,
which applies the package ground model of section 8. The row iddq is
specified at tt. At fast_hot the quiescent current is above 2 uA: 2.15 uA
at worst, in the -18 dB state, 1.63 uA of it in the decoder (iddq bench at
fast_hot, commit 30c0b65, extracted core, schematic selectors, decoder
cells).

======================== ================== ====================================
Parameter                Range              Note
======================== ================== ====================================
Supply VDD               1.08 to 1.32 V     one supply
Temperature              -40 to 85 C        junction
Process                  tt, ss, ff         with the matching resistor corners
Source and load          50 ohm             100 fF of pad capacitance each side
Frequency                0.4 to 2.5 GHz     return loss band
Input power              up to +1 dBm       maximum operating input
Clock                    50 MHz             decoder only
======================== ================== ====================================

The worst point of these ranges for loss, match and IIP3 is slow MOS with
slow passives at 85 C and 1.08 V, where every switch has its highest
on-resistance. It is the sign-off corner slow_hot, beside tt, slow_cold (ss,
-40 C, 1.08 V) and fast_hot (ff, 85 C, 1.32 V).

The maximum operating input of +1 dBm lies at or below the input 0.1 dB
compression point of every state at every corner (section 6). The through
state compresses first, with +1.77 dBm at fast_hot, where the off switches
of the other paths begin to conduct on the negative half of the swing, and
+4.17 dBm at slow_hot (make states at commit 23af994, extracted core,
schematic selectors). The row operating_input_through holds it at both
corners. Above +1 dBm the rows of section 6 are not guaranteed. The through state's P1dB at slow_hot is +8.71 dBm, so
at +10 dBm it is more than 1 dB compressed and the steps, which are measured
against it, move by several tenths of a dB.

The absolute maximum rating is given in the table below. It is a survival
rating, not an operating condition. The metal and the vias of att_core are
sized for the RMS current at this rating against the limits of the process
specification, and every rppd strip stays within its own current rating.

======================== ================== ====================================
Parameter                Absolute maximum   Note
======================== ================== ====================================
RF input power           +10 dBm            14 mA RMS at a port, any state
======================== ================== ====================================

4. Code map and decoder timing
------------------------------

The code selects a path as follows. Codes 5 to 7 select the -24 dB path,
which is also the reset state.

======= ============ ===========
code    path         attenuation
======= ============ ===========
0       through      0 dB
1       Pi -6 dB     6 dB
2       Pi -12 dB    12 dB
3       Pi -18 dB    18 dB
4 to 7  Pi -24 dB    24 dB
======= ============ ===========

The code is sampled on the rising edge of clk. When the sampled path differs
from the present one, the decoder runs one break cycle: every series enable
goes low while the old branch's shunt enable stays high, so the old branch is
shunted while its series gates decay and the gain never rises during a change.
On the next edge the new path's series and shunt enables rise and the old
shunt enable falls. A code that changes during the break is taken at its end.
The decoder stops the clock of its flip-flops with the kit's latch clock gate
whenever the code is static. The gate's own clock input still switches with
clk, and its current is most of the row iddq.

The timing is summarised in the table below. The routed decoder is timed
with its inputs arriving up to 8 ns after a clock edge and held 0.5 ns past
it, at the slow and fast corners with a 5 % derate (flow/eldstep_dec.sdc).

=================================== =========== ===============================
Parameter                           Value       Note
=================================== =========== ===============================
Code setup to clk rising            12 ns       the routed decoder's constraint
Code hold after clk rising          0.5 ns      the routed decoder's constraint
Sampling edge to new path           1 cycle     the break cycle, 20 ns at 50 MHz
Output settled within 0.1 dB        70.7 ns     from the code change, slow_cold
Reset to -24 dB                     immediate   no clock needed
Reset release                       2 cycles    synchronised inside the decoder
=================================== =========== ===============================

5. Trim procedure
-----------------

Each die is trimmed once at 27 C and 1.2 V. The procedure measures S21 at
1 GHz in the through state and in every branch at each of the 16 trim codes,
and picks for each branch the code whose attenuation relative to the through
state lies nearest its nominal step. The four codes are then applied as the
static inputs trim6 to trim24. One LSB moves a step by about 0.1 dB, and code
8 is nominal. The trim gates follow each branch's registered shunt enable, so
a branch holds its code in reset with no clock.

6. Electrical characteristics
-----------------------------

The table below gives every row of the specification and of the project's
own, with its limit, its figure at the typical corner (tt, 27 C, 1.2 V, where
the row runs there), its worst figure and where that was found. The analog
rows simulate the extracted att_core with the selectors and gate buffers as
schematics with wire loads computed from the drawn core's port positions.

The model's attenuation error, IIP3 and noise figure for every setting and
trim code at the four corners are tabulated in doc/model_table.txt, written
by ``make model-table`` at commit 410ff8d on the extracted core. The model
bench holds the model to the transistors on the -12 dB IIP3, the branch
alone and the untrimmed steps at every corner (rows model_agreement,
model_core_agreement and model_step_agreement below).

.. begin characteristics

Generated by ``doc/characteristics.py`` from the CI run of commit 426481c.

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
     - reset state and every code, decoder co-simulated: largest deviation of a step from nominal at 1 GHz, untrimmed
     - <= 0.5 dB
     - 0.0124
     - 0.0124
     - tt
     - extracted core, schematic selectors
     - met
   * - function
     - reset state and every code, decoder co-simulated: largest deviation of a step from nominal at 1 GHz, untrimmed, every corner
     - <= 1 dB
     - 0.0124
     - 0.124
     - slow_hot
     - extracted core, schematic selectors
     - met
   * - step_error
     - every step within 0.4 dB of nominal at 1 GHz across supply and temperature, with trim codes chosen at 27 C and 1.2 V
     - <= 0.4 dB
     - 0.0127
     - 0.0453
     - tt temp=85 vdd=1.08
     - extracted core, schematic selectors
     - met
   * - step_error_untrimmed
     - error before trim (mid trim code), reported beside the trimmed error
     - reported
     - 0.0127
     - 0.0049 to 0.1246
     - 
     - extracted core, schematic selectors
     - reported
   * - iip3_m12
     - two-tone IIP3 at -12 dB, tones of -15 dBm at 1.00 and 1.03 GHz
     - >= 20 dBm
     - 33.84
     - 29.2
     - slow_hot
     - extracted core, schematic selectors
     - met
   * - iip3_m12_mismatch
     - minimum IIP3 at -12 dB over a fixed-seed mismatch run
     - >= 17 dBm
     - 
     - 33.76
     - tt sample 11
     - extracted core, schematic selectors
     - met
   * - return_loss
     - input return loss from 0.4 to 2.5 GHz in every setting
     - >= 10 dB
     - 11.93
     - 11.09
     - slow_hot
     - extracted core, schematic selectors
     - met
   * - through_il
     - through insertion loss at 2.5 GHz
     - <= 3 dB
     - 1.626
     - 2.107
     - slow_hot
     - extracted core, schematic selectors
     - met
   * - settling
     - output within 0.1 dB of the new attenuation after a code change, transistors with the co-simulated decoder
     - <= 100 ns
     - 
     - 70.69
     - slow_cold
     - extracted core, schematic selectors
     - met
   * - iddq
     - quiescent supply current with a static code
     - <= 2 uA
     - 0.6803
     - 0.6803
     - tt
     - extracted core, schematic selectors, decoder cells
     - met
   * - iip3_m12_stretch
     - stretch: IIP3 at -12 dB, 1 GHz
     - >= 26 dBm
     - 33.84
     - 29.2
     - slow_hot
     - extracted core, schematic selectors
     - stretch, met
   * - ip1db_m12
     - stretch: input 1 dB compression point at -12 dB, 1 GHz
     - >= 0 dBm
     - 11.66
     - 9.99
     - slow_hot
     - extracted core, schematic selectors
     - stretch, met
   * - model_agreement
     - model IIP3 at -12 dB against the transistors' two-tone IIP3 at the same corner
     - <= 3 dB
     - 0.6
     - 1.201
     - slow_cold
     - model against transistors
     - met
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
     - 0.1565
     - 0.1565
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
   * - recovery_through
     - through state, ports AC-coupled with 20 pF: DC level of RFIN and RFOUT 2 us after a 100 ns blocker of +10 dBm at 1 GHz
     - <= 10 mV
     - 0.1197
     - 0.7828
     - slow_cold
     - extracted core, schematic selectors
     - met
   * - iip3_every_state_slow_hot
     - two-tone IIP3 at 1.00 and 1.03 GHz in the -6, -12, -18 and -24 dB states, att_core extracted
     - >= 26 dBm
     - 
     - 28.45
     - slow_hot path=24
     - extracted core, schematic selectors
     - met
   * - return_loss_slow_cold_high
     - input return loss from 0.4 to 2.5 GHz in every setting, at 1.32 V
     - >= 10 dB
     - 
     - 12.1
     - slow_cold vdd=1.32
     - extracted core, schematic selectors
     - met
   * - through_il_slow_cold_high
     - through insertion loss at 2.5 GHz, at 1.32 V
     - <= 3 dB
     - 
     - 1.379
     - slow_cold vdd=1.32
     - extracted core, schematic selectors
     - met
   * - return_loss_fast_hot_low
     - input return loss from 0.4 to 2.5 GHz in every setting, at 1.08 V
     - >= 10 dB
     - 
     - 11.64
     - fast_hot vdd=1.08
     - extracted core, schematic selectors
     - met
   * - through_il_fast_hot_low
     - through insertion loss at 2.5 GHz, at 1.08 V
     - <= 3 dB
     - 
     - 1.962
     - fast_hot vdd=1.08
     - extracted core, schematic selectors
     - met
   * - step_error_mismatch
     - every step within 0.4 dB of nominal at 1 GHz, 85 C and 1.08 V, trim codes chosen per sample at 27 C and 1.2 V, fixed-seed mismatch run
     - <= 0.4 dB
     - 
     - 0.0645
     - tt temp=85 vdd=1.08 sample 7
     - extracted core, schematic selectors
     - met
   * - step_error_untrimmed_mismatch
     - error before trim (mid trim code) at 85 C and 1.08 V over the same mismatch run
     - reported
     - 
     - 0.027 to 0.0645
     - 
     - extracted core, schematic selectors
     - reported
   * - model_core_agreement
     - model IIP3 of the -12 dB branch alone against the transistors' (core two-tone deck) at the same corner
     - <= 3 dB
     - 0.543
     - 1.445
     - slow_cold
     - model against transistors
     - met
   * - model_step_agreement
     - worst over the settings of the model's untrimmed step against the transistors' at 1 GHz, trim code 8
     - <= 0.1 dB
     - 0.0086
     - 0.0109
     - fast_hot
     - model against transistors
     - met
   * - flow_clock_gate_direct
     - cells between the clk port and the clock gate's CLK pin of the routed decoder
     - <= 0
     - 0
     - 0
     - tt
     - routed decoder
     - met
   * - ground_step_24
     - -24 dB step at 1 GHz, trim code 8, with 0.5 nH on each of VSSI, VSSO and VSS and 50 pH common, against the same macro on ideal grounds
     - <= 0.2 dB
     - 0.0474
     - 0.0474
     - tt
     - extracted core, schematic selectors
     - met
   * - operating_input_through
     - input 0.1 dB compression point of the through state at 1 GHz, at least the datasheet's maximum operating input of +1 dBm
     - >= 1 dBm
     - 
     - 1.77
     - fast_hot path=0
     - extracted core, schematic selectors
     - met
   * - iip3_m12_goal
     - goal: IIP3 at -12 dB of at least +31 dBm at every corner, att_core extracted
     - >= 31 dBm
     - 33.84
     - 29.2
     - slow_hot
     - extracted core, schematic selectors
     - stretch, missed
   * - return_loss_goal
     - goal: input return loss from 0.4 to 2.5 GHz of at least 11.4 dB in every setting at every corner
     - >= 11.4 dB
     - 11.93
     - 11.09
     - slow_hot
     - extracted core, schematic selectors
     - stretch, missed
   * - through_il_goal
     - goal: through insertion loss at 2.5 GHz of at most 2.0 dB at every corner
     - <= 2 dB
     - 1.626
     - 2.107
     - slow_hot
     - extracted core, schematic selectors
     - stretch, missed
   * - core_iip3_m12
     - two-tone IIP3 of the -12 dB Pi branch of att_core alone, mid trim code, between 50 ohm ports with 100 fF pads, tones of -15 dBm at 1.00 and 1.03 GHz
     - >= 20 dBm
     - 38.88
     - 35.2
     - slow_hot
     - extracted core
     - met

.. end characteristics

The tables below give IIP3, input P0.1dB and input P1dB in every state at
the four corners, from nominal runs at trim code 8 with att_core extracted
and the selectors and buffers schematic (``make states`` at commit 23af994,
written to doc/states_table.txt). The IIP3 tones are -15 dBm each, and the
compression tone is 1 GHz. Every attenuating state holds the goal of
+28 dBm at 1 GHz at every corner, the lowest being +28.45 dBm at -24 dB at
slow_hot. The through state, set by its two through switches, misses it at
slow_cold and slow_hot (+25.74 dBm). With tones at 2.40 and 2.43 GHz every
state reads 0.7 to 3.2 dB lower. The lowest P0.1dB, +1.77 dBm in the through
state at fast_hot, sets the maximum operating input of section 3.

.. list-table:: Two-tone IIP3 (dBm), tones at 1.00 and 1.03 GHz
   :header-rows: 1

   * - State
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - through
     - 30.64
     - 27.26
     - 28.54
     - 25.74
   * - -6 dB
     - 33.29
     - 30.58
     - 31.98
     - 28.94
   * - -12 dB
     - 33.84
     - 30.76
     - 32.68
     - 29.20
   * - -18 dB
     - 33.37
     - 29.82
     - 32.92
     - 28.70
   * - -24 dB
     - 32.65
     - 28.76
     - 33.63
     - 28.45

.. list-table:: Two-tone IIP3 (dBm), tones at 2.40 and 2.43 GHz
   :header-rows: 1

   * - State
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - through
     - 27.86
     - 26.12
     - 26.71
     - 24.15
   * - -6 dB
     - 30.05
     - 28.73
     - 29.38
     - 26.53
   * - -12 dB
     - 30.60
     - 28.98
     - 30.05
     - 26.85
   * - -18 dB
     - 30.71
     - 28.73
     - 30.35
     - 26.90
   * - -24 dB
     - 30.48
     - 28.03
     - 30.59
     - 26.83

.. list-table:: Input P0.1dB (dBm) at 1 GHz
   :header-rows: 1

   * - State
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - through
     - 4.73
     - 6.43
     - 1.77
     - 4.17
   * - -6 dB
     - 6.44
     - 8.06
     - 4.02
     - 5.71
   * - -12 dB
     - 6.48
     - 8.04
     - 4.19
     - 5.68
   * - -18 dB
     - 6.69
     - 7.94
     - 4.73
     - 5.88
   * - -24 dB
     - 7.53
     - 7.56
     - 10.01
     - 6.21

.. list-table:: Input P1dB (dBm) at 1 GHz
   :header-rows: 1

   * - State
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - through
     - 9.98
     - 10.52
     - 8.66
     - 8.66
   * - -6 dB
     - 11.59
     - 11.74
     - 10.99
     - 10.03
   * - -12 dB
     - 11.66
     - 11.68
     - 11.28
     - 9.99
   * - -18 dB
     - 11.96
     - 11.76
     - 11.84
     - 10.13
   * - -24 dB
     - 12.32
     - 11.85
     - 12.56
     - 10.34

7. Typical curves
-----------------

The curves below are drawn by ``doc/plot_curves.py`` from the recorded runs
that each names.

.. image:: curve_sparam.png
   :width: 70%

.. image:: curve_step_error.png
   :width: 70%

.. image:: curve_settling.png
   :width: 70%

The two-tone curves come from ``make curves`` at tt, which wrote
doc/curve_table.txt at commit 3c26cad, before the present selectors. The
curve of output power against input power is the macro at -12 dB and trim
code 8 with att_core extracted. The transistors' IM3 follows the slope of 3
up to -10 dBm per tone, and the IIP3 taken from each point stays within
0.1 dB of +32.6 dBm over that range. It falls to +32.2 dBm at -5 dBm and to
+25.9 dBm at 0 dBm per tone, where higher-order products take over. The
model is weakly nonlinear, so its IM3 keeps the slope of 3, and it reads
+33.5 dBm, 0.85 dB above the transistors.

.. image:: curve_iip3_power.png
   :width: 70%

The curve of IIP3 against the width of M1 is the -12 dB branch alone, on the
schematic att_core with M1 scaled from 0.5 to 1.6 times its drawn width and
its finger count scaled with it. It shows the cancellation. The transistors
peak at +38.5 dBm at the drawn 56.465 um (57.1 um by a parabola through the
three best points), and the model peaks at 54.5 um, 0.8 dB higher. At half
the width the IIP3 is 8.8 dB lower. Above the peak it falls slowly, because
the off selector switches and the junctions set a floor that does not
cancel.

.. image:: curve_iip3_width.png
   :width: 70%

The IIP3 at -12 dB falls with frequency, from +33.3 dBm at 0.5 GHz to
+30.4 dBm at 2.5 GHz on the transistors. The model line covers 0.4 to
2.5 GHz and reads 0.5 to 1.1 dB above the transistors at the four checked
points, with the gap closing toward 2.5 GHz. The tones are 30 MHz apart at
-15 dBm each.

.. image:: curve_iip3_frequency.png
   :width: 70%

In the same run the model's steps at every trim code were checked against
the transistors' S21 at 1 GHz for every branch at codes 0, 4, 12
and 15 (section 5 of doc/curve_table.txt). The 16 steps agree within
0.008 dB.

8. Application notes
--------------------

The RF ports sit at 0 V DC, so the parts on either side must be AC-coupled. A
bleed of about 10 kohm at each port holds it at ground after a large signal
has forward-biased the drain junctions of the selectors.

The shunt legs of the active branch return their current through VSSI
(input side) and VSSO (output side). An inductance shared by the two returns
couples the branch's input and output and moves its step, which the trim at
1 GHz cannot follow over frequency. VSSI, VSSO and VSS are therefore separate
nets in the macro, and the level above must bring each to ground on its own
path. The row ground_step_24 applies the package ground model below, with
the RF ports and their pads on the board's ground, and holds the -24 dB step
at 1 GHz within 0.2 dB of its value on ideal grounds.

========================== ===========================================
Ground model               Value
========================== ===========================================
VSSI, VSSO, VSS each       0.5 nH to a common node
common node to ground      50 pH
========================== ===========================================

The table below gives the error of the -24 dB step against ideal grounds at
tt and trim code 8, from ``make ground-sweep`` on the extracted core with the
selectors schematic (doc/ground_sweep.txt, run at commit 8736a63).

==================================================== ========= ===========
Ground                                               1 GHz     2.5 GHz
==================================================== ========= ===========
0.5 nH on each pin, 50 pH common (ground model)      -0.047 dB -0.450 dB
0.5 nH on each pin, no common inductance             -0.061 dB -0.644 dB
0.15 nH on each pin, no common inductance            -0.010 dB -0.078 dB
one common path of 0.5 nH, pins at 0 nH              -0.621 dB -3.597 dB
==================================================== ========= ===========

With 0.5 nH on each pin the step misses 0.1 dB at 2.5 GHz for every common
inductance from 0 to 0.5 nH, because the pins' own inductance in series with
the shunt legs sets most of the error. The step stays within 0.1 dB at
2.5 GHz with at most 0.174 nH on each pin and no common inductance, and with
0.15 nH on each pin the largest common inductance is 0.021 nH. At 1 GHz the
0.2 dB of the row holds up to 0.208 nH of common inductance with 0.5 nH on
each pin. The ground paths are best kept short and apart, for example with
several bond wires or down-bonds for VSSI and VSSO each.

VDD feeds the 25 gate buffers and the decoder. With a static code and clk
running, the macro draws the current of the row iddq, most of it in the
clock gate's clock input. With clk stopped it draws leakage alone. A code
change charges the gates of the old and new paths once.

Reset sets the -24 dB path at once, with no clock, which is the safe state
for the LNA at power-up. Trim codes apply in reset as well.

eldstep has no feedback amplifier, no self-biased block and no memory, so no
stability, start-up or pattern figures apply.
