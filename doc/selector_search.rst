=====================================
eldstep selectors and IIP3 at -12 dB
=====================================

1. Design
=========

At -12 dB the IM3 of eldstep comes mostly from its selectors. The input
selector's -12 dB switch carries the whole input current, and the off
switches of the other four paths hang their nonlinear capacitance on RFIN.
The first limits IIP3 at the slow corners, the second at the fast corners.

The selectors were therefore resized by a search with the model, over every
path's input and output switch and the -12 dB branch's shunt fraction fy, and
the result was confirmed on the transistors with att_core extracted. Sections
1 to 8 record that first search. A second search over every attenuating state
(section 9) replaced its widths. Each
selector now has its own cell (cells/selector_in.spice and
cells/selector_out.spice). The -12 dB branch takes the selectors into its
cancellation sum at fy 0.15 instead of its own 0.132, and its series fraction
f1 stays 0.15. Every gate rhigh is scaled as 1/W, so that R_g C_g stays 6 ns
at tt and settling keeps its margin.

The adopted widths are listed below with the widths before the search. The
number of fingers follows from 2.5 um fingers, and the rhigh strips are
0.5 um wide.

.. list-table::
   :header-rows: 1

   * - Path
     - Before, W (um)
     - Input W (um)
     - Input rhigh L (um)
     - Output W (um)
     - Output rhigh L (um)
   * - through
     - 81.345
     - 73.65
     - 14.73
     - 90.835
     - 11.92
   * - -6 dB
     - 101.885
     - 82.5
     - 13.14
     - 133.11
     - 8.10
   * - -12 dB
     - 88.2
     - 148.2
     - 7.27
     - 62.79
     - 17.29
   * - -18 dB
     - 81.18
     - 65.745
     - 16.51
     - 106.21
     - 10.18
   * - -24 dB
     - 76.415
     - 61.875
     - 17.55
     - 100.0
     - 10.82

Each path keeps the sum of its input and output on-resistance, so that its
branch still sees the resistance it was sized for and neither the untrimmed
step nor its first-order drift moves. The input switches of the paths that
are off at -12 dB are narrower, which takes off capacitance off RFIN, and
their output switches take up the difference on RFOUT, where the signal is
12 dB smaller. The -12 dB input switch is 1.68 times as wide as before and
its output switch correspondingly narrower.

The -12 dB branch at fy 0.15 has the switch and strip sizes below, from the
width solver (doc/sizing_table.txt). Leg totals, the trim unit, M1 and the
R1 strips are unchanged.

.. list-table::
   :header-rows: 1

   * - Device, each shunt leg
     - fy 0.132 (before)
     - fy 0.15
   * - main switch W (um)
     - 61.5
     - 54.01
   * - trim switch 0 to 3 W (um)
     - 1.085, 2.175, 4.35, 8.7
     - 0.955, 1.91, 3.82, 7.64
   * - main leg strips (w, m, in series)
     - 4.84 um, 3, 2
     - 4.945 um, 3, 2
   * - trim unit strips (w, in series)
     - 0.505 um, 4
     - 0.515 um, 4

2. Model check at the common node
=================================

The model's off-switch term was checked first against a transistor deck of
the input selector's common node alone (benches/selector_node.sp). The
-12 dB switch is on into 50 ohm, and the other four paths keep their off
switches, wires and off branches, as in the macro. Two tones of -15 dBm at
1.00 and 1.03 GHz are applied, and the model solves the same netlist. The
check ran on the design of commit a3490ad with schematic cells, with

    python benches/selector_search.py node --corner CORNER

The figures are given below, IIP3 in dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Model less transistors
     - Model, on switch alone
     - Model, off switches alone
   * - tt
     - 33.86
     - 34.28
     - +0.42
     - 
     - 
   * - slow_cold
     - 30.06
     - 30.61
     - +0.56
     - 30.88
     - 38.62
   * - fast_hot
     - 31.95
     - 33.08
     - +1.13
     - 41.17
     - 34.68
   * - slow_hot
     - 28.61
     - 29.09
     - +0.47
     - 29.62
     - 35.50
   * - fast_hot_low
     - 30.51
     - 31.67
     - +1.16
     - 35.19
     - 34.54

At the slow corners the on switch sets the node, and the model agrees within
0.6 dB. At the fast corners the off switches set it, and the model reads
1.1 dB high. fast_hot_low (ff, 85 C, 1.08 V) is worse than fast_hot, because
its on switch is also weaker. The search therefore does not rank designs by
the model's own figure but by the model moved onto the extracted macro, as
section 3 describes.

3. Search
=========

The search (benches/selector_search.py, ``make selector-search``) evaluates
the model of the whole macro with att_core extracted, at tt, slow_cold,
fast_hot, slow_hot and fast_hot_low. For each corner it takes the model's
offset from the extracted macro's figures for the design before the search
(IIP3, return loss and through loss from the sign-off runs, fast_hot_low from
the crossings configuration), and adds it to every design's figure. The
objective is the highest minimum of the predicted IIP3 at -12 dB over the
five corners. The constraints, at every corner, are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Constraint
   * - return loss, worst state at 2.5 GHz
     - no more than 0.2 dB below the design before the search, and at least 11.0 dB at slow_hot
   * - through loss at 2.5 GHz
     - at most 2.2 dB
   * - step drift, every step at 1 GHz, trim code 8
     - at most 0.15 dB from the same process at 27 C and 1.2 V
   * - untrimmed step at tt, every step
     - within 0.10 dB of the design before the search

Return loss falls steadily with frequency in every state, so it is taken at
2.5 GHz. The last constraint was added after the first attempt (section 6),
and it keeps the untrimmed error within half of the trim range. The -12 dB
branch at another f1 and fy keeps its leg totals and trim unit, while the
model scales its switch widths with the fractions and its strips to the rest.

The search runs a coarse grid of input widths as multiples of those before
the search, each output switch keeping its path's on-resistance sum. The grid
is given below.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
   * - input -12 dB switch
     - 1.2, 1.4, 1.6, 1.8
   * - input through switch
     - 0.95, 1.0
   * - input -6, -18 and -24 dB switches
     - 0.85, 1.0

It then tries fy of 0.15 to 0.18 at f1 0.15 on the best feasible grid point,
and refines every path's input scale by steps of 5 %, two passes. The grid,
every trial and the best design are in doc/selector_search.txt, written by
``make selector-search`` at commit 9d2c8f8 on that commit's own extraction.
It evaluated 40 designs in about 5 minutes on one core.

The adopted design is the end of the first refinement pass (the first row
"input 24 x0.952" of that table). The search had stopped there when it first
ran on the extraction of commit b6016b0, which is drawn at fy 0.16 and which
the model moved to each design's fy. On the adopted extraction the search
takes a second pass, which narrows the input switches of the through, -6,
-18 and -24 dB paths by another 5 % for 0.05 dB more predicted IIP3 at
slow_hot. That step lies within the model's agreement, and it was neither
confirmed nor adopted. The first attempt's search, run on the extraction of
commit a3490ad, is kept in doc/selector_search_first.txt.

The adopted design's model figures from the run on the extraction of commit
b6016b0 are given below (dBm and dB). Predicted figures include the offsets.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, model
     - IIP3, predicted
     - RL, predicted
     - IL, predicted
     - Drift
   * - tt
     - 35.09
     - 34.16
     - 11.82
     - 1.658
     - 0.000
   * - slow_cold
     - 34.01
     - 32.80
     - 11.49
     - 1.858
     - 0.014
   * - fast_hot
     - 34.62
     - 33.38
     - 11.93
     - 1.701
     - 0.005
   * - slow_hot
     - 31.73
     - 30.80
     - 11.08
     - 2.141
     - 0.037
   * - fast_hot_low
     - 34.31
     - 32.83
     - 11.58
     - 1.994
     - 0.040

At slow_hot the selector switches, the junctions, the branch switches and the
off switches all lie between +34.3 and +36.8 dBm in the model, so no one term
is left to size away. Widening the -12 dB input switch further costs return
loss at slow_hot, which reaches its 11.0 dB floor, and fy above 0.15 moves
the -12 dB step by more than 0.10 dB.

4. Transistor figures
=====================

The adopted design was run on the transistors at commit 9d2c8f8, with
att_core drawn and extracted by ``make all`` and the selectors and buffers
schematic. The commands were

    signoff sim signoff/eldstep.toml iip3 sparam --corner tt,slow_cold,fast_hot,slow_hot
        --samples 0 -j 1 --out build/confirm2/rf
    signoff sim signoff/eldstep.toml function --corner tt,slow_cold,fast_hot,slow_hot
        --samples 0 -j 1 --out build/confirm2/function
    signoff sim signoff/eldstep.toml trim --corner tt --samples 0 -j 1 --out build/confirm2/trim
    signoff sim signoff/eldstep.toml settle --corner C --samples 0 -j 1 --out build/confirm2/settle_C
    signoff sim crossings/eldstep_crossings.toml iip3 sparam function --corner fast_hot_low
        --samples 0 -j 1 --out build/confirm2/fast_hot_low

with C slow_cold and slow_hot. The figures are given below, with those of the
design before the search in brackets where they were recorded. Those at tt,
slow_cold and slow_hot, and the step deviations, are the extracted figures of
the sign-off runs that the datasheet gives. Those at fast_hot and
fast_hot_low come from the iip3 and sparam benches run the same way at commit
a3490ad.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 at -12 dB (dBm)
     - Return loss (dB)
     - Through loss at 2.5 GHz (dB)
     - Largest untrimmed step deviation (dB)
     - Settling (ns)
   * - tt
     - +34.69 (+32.62)
     - 11.83 (11.99)
     - 1.656 (1.631)
     - 0.119 (0.124)
     - 
   * - slow_cold
     - +32.33 (+28.71)
     - 11.51 (11.63)
     - 1.856 (1.83)
     - 0.062
     - 72.0 (72.0)
   * - fast_hot
     - +33.83 (+32.19)
     - 11.94 (12.10)
     - 1.700 (1.674)
     - 0.216 (0.221)
     - 
   * - slow_hot
     - +30.80 (+27.61)
     - 11.09 (11.19)
     - 2.139 (2.111)
     - 0.050
     - 63.3
   * - fast_hot_low
     - +32.95 (+30.10)
     - 11.60 (11.71)
     - 1.992 (1.967)
     - 0.215
     - 

Every figure meets its constraint of section 3. Return loss falls by 0.10 to
0.16 dB, the largest fall being at tt. The untrimmed step deviation is the
function bench's largest over the reset state and every code at trim code 8,
and it stays where it was before the search. The trim bench at tt chose code
7 in every branch and left a largest trimmed error of 0.070 dB over -40 to
85 C and 1.08 to 1.32 V (0.055 dB before the search, over every corner), with
0.119 dB untrimmed. Over those nine points the trimmed -12 dB step moves by
0.060 dB, the step drift that the model held within 0.15 dB.

5. Model against transistors
============================

The search's predicted IIP3 is compared below with the transistors' (dBm).

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted
     - Transistors
     - Predicted less transistors
   * - tt
     - 34.16
     - 34.69
     - -0.53
   * - slow_cold
     - 32.80
     - 32.33
     - +0.47
   * - fast_hot
     - 33.38
     - 33.83
     - -0.45
   * - slow_hot
     - 30.80
     - 30.80
     - +0.00
   * - fast_hot_low
     - 32.83
     - 32.95
     - -0.12

The prediction agrees within 0.5 dB at every corner, and exactly at slow_hot,
which sets the minimum. Return loss and through loss agree within 0.03 dB
(11.08 against 11.09 dB and 2.141 against 2.139 dB at slow_hot). The
prediction of the first attempt, run the same way, agreed within 0.7 dB
(slow_hot +31.74 against +31.88 dBm). The offsets of section 3 carry the
model's 1.1 dB of the fast corners and the extraction, so the model's own
figures read 0.9 to 1.5 dB above the transistors.

6. Attempts
===========

The goal is +31 dBm with att_core extracted at every corner. The attempts
are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Commit
     - Lowest IIP3, transistors
     - Outcome
   * - 1, widths free, fy 0.16
     - b6016b0
     - +31.88 dBm at slow_hot
     - every IIP3, return loss, through loss and settling figure met, but the untrimmed steps moved by up to 0.9 dB (function 0.671 dB at tt against 0.5 dB), beyond the trim range
   * - 2, on-resistance sums kept, fy 0.15
     - 9d2c8f8
     - +30.80 dBm at slow_hot
     - every constraint met on the transistors, adopted; 0.20 dB short of the goal at slow_hot

The first attempt's transistor figures were: IIP3 +35.52, +33.68, +34.83,
+31.88 and +34.25 dBm, return loss 12.34, 11.93, 12.45, 11.44 and 11.98 dB,
and through loss 1.657, 1.864, 1.700, 2.153 and 2.005 dB at tt, slow_cold,
fast_hot, slow_hot and fast_hot_low, and settling 73.5 ns at slow_cold and
64.3 ns at slow_hot. It reached the goal by narrowing the off paths' input
switches alone and by fy 0.16, both of which move the untrimmed steps.

On the core of the search the goal was not reached in these two attempts,
and a third was not run. With the redrawn core it is reached (section 8). At
slow_hot the adopted design on the core of the search is 0.20 dB short, and the search's neighbours
show what binds there. A wider -12 dB input switch brings its capacitance to
RFIN and reaches the 11.0 dB return-loss floor at slow_hot (1.8 times the
former width gives 10.99 dB predicted). An fy above 0.15 moves the untrimmed
-12 dB step by more than 0.10 dB. The IM3 that remains at slow_hot is spread
over the selector switches, the junctions, the off switches and the branch
switches, within 2.5 dB of one another. A further attempt would have to
resize the Pi branches for unequal selector resistances, so that the steps
hold without the on-resistance sums.

7. Planted fault
================

The planted fault of the selectors (tests/faults/selector_rhigh_long.patch)
now patches the through switch's gate rhigh in both selector cells, ten times
its length. Applied to a copy of commit 9d2c8f8, the settle bench at
slow_cold gave 203.0 ns against the 100 ns of the settling row (the change
into the through state), so the fault is still caught. The copy was run with

    signoff sim signoff/eldstep.toml settle --corner slow_cold --samples 0 -j 1
        --out build/confirm2/fault_settle

from a folder holding the patched tree of that commit, and not through
``signoff run``.

8. On the redrawn core
======================

The search and its confirmation ran on the earlier drawing of att_core. The
adopted design was then merged with the redrawn core (14,846 um2) and its
wire loads, which are shorter, and every row was run in the CI run of commit
4490d82 with att_core extracted and the selectors and buffers schematic. The
figures are given below, with the design before the search on the earlier
drawing in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 at -12 dB (dBm)
     - Return loss (dB)
     - Through loss at 2.5 GHz (dB)
     - Input P1dB at -12 dB (dBm)
   * - tt
     - +34.87 (+32.62)
     - 12.03 (11.99)
     - 1.637 (1.631)
     - +12.07
   * - slow_cold
     - +33.16 (+28.71)
     - 11.68 (11.63)
     - 1.836 (1.830)
     - +12.09
   * - fast_hot
     - +34.01 (+32.19)
     - 12.15 (12.10)
     - 1.681 (1.674)
     - +11.71
   * - slow_hot
     - +31.16 (+27.61)
     - 11.23 (11.19)
     - 2.119 (2.111)
     - +10.38

The goal of +31 dBm is met at every locked corner, by 0.16 dB at slow_hot.
The redrawn core gains about 0.3 dB of IIP3 and 0.15 dB of return loss at
every corner, mostly from its shorter port wires (notes/att-core-area.md).
Settling is 70.63 ns at slow_cold and the trimmed step error at most
0.0532 dB over the trim grid. fast_hot_low is not a locked corner, and it
was not rerun on the redrawn core.

9. Search over every attenuating state
======================================

The first search ranked designs by the -12 dB state alone and narrowed the
input switches of the -6, -18 and -24 dB paths, although each of them
carries the whole input current when its state is on. At slow_hot those
states fell to +27.18, +25.00 and +23.89 dBm (doc/states_table.txt of commit
c873686). The second search ranks designs by the lowest IIP3 over the four
attenuating states at tt, slow_cold, fast_hot, slow_hot and fast_hot_low.
The through state is left as it is, because its two through switches set
its IIP3 and widening them costs return loss at slow_hot.

9.1 Method
----------

The search (benches/selector_search_states.py, ``make
selector-search-states``) keeps the constraints of section 3, the top
level's estimated wire loads, each path's on-resistance sum and every gate
rhigh at 1/W. Every branch may raise its fy, so that its shunt switches also
cancel part of its selectors' IM3, with its leg totals and trim unit kept.
The model is moved onto the extracted macro by one offset for each state and
corner. The IIP3 offsets come from the states table of commit c873686 at the
locked corners and from four crossings runs at fast_hot_low, and those of
return loss and through loss from the sparam bench at commit 9bbc503. The
offsets lie between -0.17 and -1.21 dB for IIP3, +0.24 and +0.30 dB for
return loss and -0.005 and -0.016 dB for through loss. The fast_hot_low runs
were made with

    signoff sim crossings/eldstep_crossings.toml iip3 --corner fast_hot_low
        --at path=N --samples 0 -j 1 --out build/search/fhl_today_mN

and gave +29.70, +33.41, +28.23 and +27.51 dBm at -6, -12, -18 and -24 dB.

The grid and the later steps are listed below. Input widths are multiples
of those before the first search, and each output switch keeps its path's
on-resistance sum.

.. list-table::
   :header-rows: 1

   * - Step
     - Values
   * - input -12 dB switch
     - 1.00, 1.20, 1.40, 1.68
   * - input -6 dB switch
     - 0.81, 1.00, 1.15
   * - input -18 and -24 dB switches, together
     - 1.00, 1.15, 1.31, 1.45
   * - fy of each branch in turn, at the best grid point
     - +0.01
   * - refinement, one input switch at a time
     - steps of 5 %, four passes

Every trial is in doc/selector_search_states.txt, written by the script at
commit 655dd4d on that commit's extraction and committed in 07ffa8f. The run
reused the sweeps and the cached evaluations of a first run with a smaller
grid (no input -12 dB scale of 1.00) and two refinement passes, whose best
design was within 0.4 dB of the final one. It evaluated 80 designs, 24 of
them new, in 637 s of CPU time. A clean run evaluates each design in about
15 s.

9.2 Trials
----------

The named trials and the best design are compared below. Figures are
predicted (model plus offset), the lowest over the five corners, in dBm, and
return loss is that of slow_hot.

.. list-table::
   :header-rows: 1

   * - Design
     - -6 dB
     - -12 dB
     - -18 dB
     - -24 dB
     - Return loss (dB)
     - Constraints
   * - before the search
     - 27.18
     - 31.16
     - 25.00
     - 23.89
     - 11.23
     - met
   * - -18 and -24 dB widths exchanged
     - 27.09
     - 30.79
     - 29.26
     - 27.82
     - 11.00
     - return loss more than 0.2 dB below before, at every corner
   * - best grid point (1.00, 1.00, 1.45)
     - 28.58
     - 28.53
     - 29.89
     - 28.42
     - 11.11
     - met
   * - best design
     - 28.97
     - 28.96
     - 29.00
     - 29.10
     - 11.08
     - met

The exchange trial had been run on the transistors before the search, with
the selectors schematic and att_core extracted at trim code 8. It gave
+28.96 and +27.34 dBm at -18 and -24 dB, +30.83 dBm at -12 dB and 11.01 dB of
return loss at slow_hot, where the search predicts 29.26, 27.82, 30.79 and
11.00. It adds capacitance on RFIN and takes none away, so it spends the
return-loss allowance (notes/selector-search-exchange-return-loss.md).

The grid shows the trade. The -12 dB state keeps about 1 dB more IIP3 than
the others at any input width above 1.1 times its original, because its
branch cancels part of its selectors' IM3 at fy 0.15. Its input switch was
therefore narrowed to 1.10 times, and its width went to the other paths. The
fy trials raised the -6, -12 and -18 dB states by 0.2 to 0.4 dB each, which
did not lift the lowest state, and the -24 dB state by 0.45 dB, which did.
The -24 dB branch takes fy 0.1416 (from 0.1316), which the model gives as a
0.078 dB shift of its untrimmed step at tt.

The best design is listed below. Widths are drawn widths in 2.5 um fingers,
and the rhigh strips are 0.5 um wide.

.. list-table::
   :header-rows: 1

   * - Path
     - Input W (um)
     - Input rhigh L (um)
     - Output W (um)
     - Output rhigh L (um)
     - Input W before (um)
   * - through
     - 73.65
     - 14.73
     - 90.835
     - 11.92
     - 73.65
   * - -6 dB
     - 112.275
     - 9.63
     - 93.29
     - 11.61
     - 82.5
   * - -12 dB
     - 97.305
     - 11.12
     - 80.685
     - 13.43
     - 148.2
   * - -18 dB
     - 101.68
     - 10.64
     - 67.62
     - 16.05
     - 65.745
   * - -24 dB
     - 116.325
     - 9.29
     - 56.925
     - 19.08
     - 61.875

The -24 dB branch at fy 0.1416 has the sizes below, from the width solver
(``make sizing``, doc/sizing_table.txt). Its leg totals, trim unit, M1, R1
strips, strip counts and strip length are unchanged, so the drawing keeps
its arrangement. The redrawn att_core measures 124.6 x 119.5 um
(14,890 um2), DRC and LVS clean (``signoff run signoff/eldstep_core.toml
--only drc,lvs``).

.. list-table::
   :header-rows: 1

   * - Device, each shunt leg
     - fy 0.1316 (before)
     - fy 0.1416
   * - main switch W (um)
     - 95.745
     - 89.1
   * - trim switch 0 to 3 W (um)
     - 1.1, 2.205, 4.41, 8.82
     - 1.025, 2.05, 4.1, 8.2
   * - main leg strips (w, m, in series)
     - 4.525 um, 5, 2
     - 4.58 um, 5, 2
   * - trim unit strips (w, in series)
     - 0.51 um, 4
     - 0.515 um, 4

10. Transistor figures of the every-state design
================================================

The best design was adopted in commit 0e928da and run on the transistors
with att_core drawn and extracted by ``make all`` and the selectors and
buffers schematic. The commands were

    signoff sim signoff/eldstep.toml B --corner C --samples 0 -j 1
        --out build/search/confirm/B_C
    signoff sim crossings/eldstep_crossings.toml B --corner fast_hot_low
        [--at path=N] --samples 0 -j 1 --out build/search/confirm/B_fast_hot_low
    signoff sim signoff/eldstep.toml iip3 --corner slow_hot --samples 0 -j 3
        --out build/search/row

with B function and sparam at every corner, trim at tt, settle at slow_cold
and slow_hot, and iip3, sparam and function at fast_hot_low. They ran on the
tree of commit 0e928da before it was committed. The IIP3 at tt, slow_cold
and fast_hot come from ``make states`` at commit 0e928da (section 11). The
IIP3 figures are given below in dBm, with those before the search in
brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - -6 dB
     - -12 dB
     - -18 dB
     - -24 dB
   * - tt
     - +33.29 (+32.24)
     - +33.84 (+34.87)
     - +33.37 (+30.23)
     - +32.65 (+28.87)
   * - slow_cold
     - +30.58 (+28.53)
     - +30.76 (+33.16)
     - +29.82 (+26.06)
     - +28.76 (+24.69)
   * - fast_hot
     - +31.98 (+31.54)
     - +32.68 (+34.01)
     - +32.92 (+31.13)
     - +33.63 (+30.90)
   * - slow_hot
     - +28.94 (+27.18)
     - +29.20 (+31.16)
     - +28.70 (+25.00)
     - +28.45 (+23.89)
   * - fast_hot_low
     - +30.82 (+29.70)
     - +31.33 (+33.41)
     - +31.11 (+28.23)
     - +31.47 (+27.51)

The other figures are given below against their constraints.

.. list-table::
   :header-rows: 1

   * - Corner
     - Return loss (dB)
     - Before (dB)
     - Through loss at 2.5 GHz (dB)
     - Largest untrimmed step deviation (dB)
     - Settling (ns)
   * - tt
     - 11.932
     - 12.033
     - 1.626
     - 0.0123
     - 
   * - slow_cold
     - 11.558
     - 11.682
     - 1.824
     - 0.1015
     - 70.69
   * - fast_hot
     - 12.043
     - 12.146
     - 1.669
     - 0.1140
     - 
   * - slow_hot
     - 11.086
     - 11.235
     - 2.107
     - 0.1239
     - 62.37
   * - fast_hot_low
     - 11.640
     - 11.772
     - 1.962
     - 0.1125
     - 

Every constraint is met. Return loss falls by 0.10 to 0.15 dB and stays
above 11.0 dB at slow_hot, through loss falls by up to 0.013 dB, and
settling stays within 0.1 ns of its earlier figure at slow_cold (70.63 ns).
The function bench at tt gave untrimmed steps of -6.006, -11.988, -17.996
and -23.990 dB. The gain of the iip3 runs of
``make states`` gives steps at tt of 6.005, 11.987, 17.995 and 23.989 dB
against 6.005, 11.982, 17.994 and 23.989 dB before, within 0.005 dB, so the
0.078 dB that the model gave for the -24 dB branch's fy did not appear. The trim bench at tt
chose code 8 in every branch and left a largest trimmed error of 0.0453 dB
over -40 to 85 C and 1.08 to 1.32 V, so the step drift over supply and
temperature stays inside the 0.15 dB budget.

The planted fault of the selectors (tests/faults/selector_rhigh_long.patch)
was regenerated against the new cells at commit 89bffa3. Applied to a copy of
that commit, the settle bench at slow_cold gave 202.93 ns against the 100 ns
of the settling row, so the fault is still caught. The copy was run with
``signoff sim signoff/eldstep.toml settle --corner slow_cold --samples 0 -j 1``
and not through ``signoff run``.

The row of the project's own (iip3_every_state_slow_hot) holds every
attenuating state at slow_hot to +26 dBm. Its run above printed
``met on the schematic: 28.45 dBm (at least 26) at slow_hot path=24`` in
spec/table.md, where "schematic" names the selectors and buffers and the
core is extracted. The -12 dB goal of +31 dBm is now missed at slow_hot
(+29.20 dBm) and stays printed as a stretch row, listed in signoff/pending.

The prediction is compared with the transistors below (dBm).

.. list-table::
   :header-rows: 1

   * - Corner
     - -6 dB
     - -12 dB
     - -18 dB
     - -24 dB
   * - tt
     - -0.14
     - +0.43
     - +0.12
     - +0.43
   * - slow_cold
     - +0.12
     - -0.01
     - +0.46
     - +0.90
   * - fast_hot
     - -0.05
     - +0.45
     - +0.04
     - -0.01
   * - slow_hot
     - +0.03
     - +0.16
     - +0.30
     - +0.65
   * - fast_hot_low
     - +0.06
     - +0.45
     - +0.39
     - +0.60

Each entry is the prediction less the transistors. The return loss and
through loss agree within 0.01 dB at every corner (11.08 against 11.086 dB
and 2.105 against 2.107 dB at slow_hot). The -24 dB state reads 0.4 to 0.9 dB high
at every corner but fast_hot. Its cause was not separated. The fy change of
its branch, which the model makes by scaling the drawn switches and strips
rather than by a new drawing, is one candidate.

11. States table and goal
=========================

``make states`` at commit 0e928da (STATES_J=3) wrote the first
doc/states_table.txt of this design,
which gives every state's gain, IIP3 at 1 GHz, P1dB, P0.1dB and IIP3 with
tones at 2.40 and 2.43 GHz at the four locked corners. It took 1508 s (25 minutes)
of wall time and 4470 s (75 minutes) of CPU time. The times are those of ``/usr/bin/time make
states STATES_J=3``, with three runs at a time.

The goal of +28 dBm is met in every attenuating state at every locked
corner, the lowest being +28.45 dBm at -24 dB at slow_hot. The through state
misses it at slow_cold (+27.26 dBm) and slow_hot (+25.74 dBm). Its two
through switches set its IIP3, and the search left them as they were. With
tones at 2.40 and 2.43 GHz every state reads 0.7 to 3.2 dB lower than at
1 GHz, and the attenuating states lie between +26.53 and +30.71 dBm. The
lowest P0.1dB at slow_hot is +4.17 dBm, in the through state.

The table was written again by ``make states`` at commit 23af994, with the
shunt returns split into VSSI and VSSO and the top level's wire loads read
from the redrawn core. Every figure of the table is the same to the last
digit printed (27.6 minutes of wall time, 79 minutes of CPU time).
