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
the result was confirmed on the transistors with att_core extracted. Each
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
