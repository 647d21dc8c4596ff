# eldstep

eldstep is a trimmed 50 ohm step attenuator for IHP SG13G2. It sits between
the antenna filter and the LNA of a sub-3 GHz transceiver and gives 0, 6, 12,
18 or 24 dB of attenuation relative to its through state. The signal takes one
of five paths: an input selector of series switches connects RFIN to a through
wire or to one of four Pi branches, and an output selector connects the same
path to RFOUT. Each Pi branch is sized for IM3 cancellation after Cheng et al.,
"A Wideband IM3 Cancellation Technique for CMOS Pi- and T-attenuators"
(section II-A and Appendix A), so that the third-order current of its series
switch cancels that of its shunt switches at the load and a high IIP3 comes
without wide switches. Each shunt leg carries a 4-bit trim bank whose switches
sit at the same on-resistance fraction as the main leg, so a trim code moves
the step and leaves the cancellation in place. A SystemVerilog decoder turns a
3-bit code into path enables with break-before-make, and CMOS buffers drive the
switch gates. Every device is an sg13_lv transistor, an rppd or an rhigh
resistor, on one 1.2 V supply.

```
                 clk rst_n code[2:0] trim6..trim24[3:0]
                                |
                      +---------------------+
                      |     eldstep_dec     |  rtl/eldstep_dec.sv
                      +---------------------+
                   en[4:0]  sh[3:0]  tg6..tg24[3:0]
                                |
                      +---------------------+
                      |   gate_drv  x 25    |  cells/gate_drv.spice
                      +---------------------+
                                |
          +------------+                          +------------+
RFIN ----o| selector_in|--P0 ---- through ------- |selector_out|o---- RFOUT
          |            |--P6  [ Pi -6 dB  + trim ]|            |
          |            |--P12 [ Pi -12 dB + trim ]|            |
          |            |--P18 [ Pi -18 dB + trim ]|            |
          |            |--P24 [ Pi -24 dB + trim ]|            |
          +------------+        att_core          +------------+
```

The RF ports sit at 0 V DC and must be AC-coupled. A 10 kohm bleed at each
port holds them there after a large signal.

## Drawn core

att_core is drawn by layout/att_core.py from the kit's PCells (`make layout`)
and passes the kit's DRC deck and LVS in signoff/eldstep_core.toml. Its
drawing is 124.6 by 119.5 um, with att_core.area_um2 = 14890 and
att_core.wiring_fF = 1915 (CI run of commit 426481c, extracted). The strips of each
leg are folded into a two-dimensional array, the inner nodes of each chain
are joined by short Metal1 links between neighbouring strip heads, and the
trim sub-legs share their leg's array in a common-centroid order with a dummy
at each row end. The metal and vias carry the RMS current at the +10 dBm
absolute maximum input rating (14 mA at a port) within the limits of the
process specification, and every rppd strip stays within its own rating.
The shunt and trim switches of the input-side legs return on VSSI and those
of the output side on VSSO, each leg on its own strap, while the switch
bodies and the resistor substrates sit on VSS. A return touches only n+
sources and metal, and the body taps have their own VSS metal, so the
extraction keeps the three grounds apart and LVS would fail if a tap joined
them (notes/split-returns-substrate.md, `make vss-return`). The drawing
script prints the resistance of every return and RF wire from its squares
and the kit's sheet resistances: the returns are 0.23 to 0.33 ohm and the RF
wires 0.35 to 0.45 ohm (make layout on the drawing of commit 426481c). The level above must ground VSSI, VSSO and VSS on
separate paths, and the ground bench holds the -24 dB step with a package
model of 0.5 nH on each pin (section 8 of doc/datasheet.rst gives the
inductance that the steps allow). The earlier drawing, with a full
Metal2 track for every inner node, covered 109,969 um2; notes/att-core-area.md
gives the attempts and the figures of both drawings at four corners. The
cancellation paper (Cheng et al., section V) reports 50 by 30 um for its
four-branch Pi system and 0.0054 mm2 with its decoder, with smaller switches
than eldstep's selectors and shunt legs. Every bench of signoff/eldstep.toml
simulates the core's Magic extraction with parallel fingers and strips merged,
and the inner nodes of identical parallel strip chains joined (`make
extracted`, layout/merge_parallel.py); the capacitance of every node to every
other net is kept, and a capacitor between two joined nodes drops out.
The picture is doc/att_core_layout.png, rendered by `make layout-png`.

## Selectors

The macro's IM3 comes mostly from the selectors: the input switch of the
active path carries the whole input current, and the off switches of the other
paths hang their nonlinear capacitance on RFIN. The input and output selectors
are sized by a search with the model over every path's two switches and the
branches' shunt fractions, whose objective is the lowest IIP3 over the -6,
-12, -18 and -24 dB states at five corners (doc/selector_search.rst, sections
9 to 11, `make selector-search-states`). The -12 and -24 dB branches take
their selectors into their cancellation, at fy 0.15 and 0.1416. Each path
keeps the sum of its two on-resistances, so the untrimmed steps stay, and
every gate rhigh scales as 1/W, so the gate time constant stays. The
attenuating paths' input switches are 97 to 116 um wide and their output
switches 57 to 93 um, so the two selectors are separate cells,
cells/selector_in.spice and cells/selector_out.spice. An earlier search for
the -12 dB state alone reached +31.16 dBm there at slow_hot but left the -24
dB state at +23.89 dBm. The present widths hold every attenuating state at
+28.45 dBm or more at slow_hot (CI run of commit 426481c, extracted core,
schematic selectors), and the -12 dB state gives up about 2 dB,
because the return loss at slow_hot leaves one budget of capacitance on RFIN
to share between the paths (notes/selector-search-m12-goal.md).

## T variant

eldstep_t gives 0 to 21 dB in 3 dB steps with eight paths between RFIN and
RFOUT, a through path and seven T branches, after the T system of the
cancellation paper (section II-B and Appendix A). Each branch has its own
series switches at the ports and a shunt leg with a 4-bit trim bank, held on
while the branch is off. Its plan, budgets and review are in
doc/variant_t.rst and doc/design_review.rst (section 7), its widths in
doc/sizing_t_table.txt (`make sizing-t`), and its decoder is
rtl/eldstep_t_dec.sv. Every cell is schematic, with the wire loads of the top
level estimated. The variant has its own configuration,
variants/eldstep_t.toml, outside signoff/, and `make variant-t` runs every
row at the four locked corners with its two planted faults. CI runs its unit
tests and its decoder bench (`make variant-t-decoder`).

The make variant-t run of commit 520d46b ended SIGNOFF PASS with every row
met at the four locked corners on the schematic, and both planted faults
caught (the half-width M3 of the 12 dB branch on function_tt, M0s left off in
the break cycle on decoder_bench). Its benches take about 133 core-minutes,
so with the Pi macro's configuration CI would take about 33 minutes, and the
variant stays outside signoff/ for now. The table below is written by
`make variant-t` from its sign-off run.

<!-- begin variant results -->
Generated by `doc/characteristics.py` from the make variant-t run of commit 520d46b.

| row | limit | typical | worst | worst at | source | status |
|-----|-------|---------|-------|----------|--------|--------|
| function_tt | <= 0.5 dB | 0.0461 | 0.0461 | tt | schematic, estimated wire loads | met |
| function | <= 1 dB | 0.0461 | 0.1248 | slow_hot | schematic, estimated wire loads | met |
| step_error | <= 0.4 dB | 0.0428 | 0.1272 | slow_cold temp=-40 vdd=1.32 | schematic, estimated wire loads | met |
| step_error_untrimmed | reported | 0.0472 | 0.0325 to 0.1247 |  | schematic, estimated wire loads | reported |
| iip3_t12 | >= 20 dBm | 32.01 | 27.21 | slow_hot | schematic, estimated wire loads | met |
| iip3_t12_mismatch | >= 17 dBm |  | 31.89 | tt sample 1 | schematic, estimated wire loads | met |
| return_loss | >= 10 dB | 11.25 | 10.84 | slow_hot | schematic, estimated wire loads | met |
| through_il | <= 3 dB | 1.187 | 1.492 | slow_hot | schematic, estimated wire loads | met |
| settling | <= 100 ns |  | 78.77 | slow_cold | schematic, estimated wire loads | met |
| iddq | <= 2 uA | 0.6899 | 0.6899 | tt | schematic, decoder cells | met |
| iip3_t12_stretch | >= 26 dBm | 32.01 | 27.21 | slow_hot | schematic, estimated wire loads | stretch, met |
| ip1db_t12 | >= 0 dBm | 10.83 | 9.19 | slow_hot | schematic, estimated wire loads | stretch, met |
| decoder_bench | <= 0 | 0 | 0 | tt | decoder RTL in Icarus | met |
| decoder_reset | <= 0 | 0 | 0 | tt | decoder RTL in Icarus | met |
| flow_route | <= 0 | 0 | 0 | tt | routed decoder | met |
| flow_antenna | <= 0 | 0 | 0 | tt | routed decoder | met |
| flow_slack | >= 0 ns | 0.1904 | 0.1904 | tt | routed decoder | met |
| flow_derate | >= 5 % | 5 | 5 | tt | routed decoder | met |
| flow_clock_gate_direct | <= 0 | 0 | 0 | tt | routed decoder | met |
<!-- end variant results -->

## Results

The table below is generated by doc/characteristics.py from sign-off's
report of the CI run of commit 426481c (fresh clone with an empty HOME and a
copy of the shared lock beside it, `bash .ci/run`). signoff/eldstep.toml and
signoff/eldstep_core.toml both end SIGNOFF PASS. The analog rows simulate
the extracted att_core, with its shunt returns split into VSSI and VSSO,
while the selectors and gate buffers stay schematic with wire loads computed
from the drawn core's port positions; sign-off's own tables label these
figures "schematic" because the selectors are. The same table, with each
row's parameter, is section 6 of doc/datasheet.rst.

<!-- begin results -->
Generated by `doc/characteristics.py` from the CI run of commit 426481c.

| row | limit | typical | worst | worst at | source | status |
|-----|-------|---------|-------|----------|--------|--------|
| function_tt | <= 0.5 dB | 0.0124 | 0.0124 | tt | extracted core, schematic selectors | met |
| function | <= 1 dB | 0.0124 | 0.124 | slow_hot | extracted core, schematic selectors | met |
| step_error | <= 0.4 dB | 0.0127 | 0.0453 | tt temp=85 vdd=1.08 | extracted core, schematic selectors | met |
| step_error_untrimmed | reported | 0.0127 | 0.0049 to 0.1246 |  | extracted core, schematic selectors | reported |
| iip3_m12 | >= 20 dBm | 33.84 | 29.2 | slow_hot | extracted core, schematic selectors | met |
| iip3_m12_mismatch | >= 17 dBm |  | 33.76 | tt sample 11 | extracted core, schematic selectors | met |
| return_loss | >= 10 dB | 11.93 | 11.09 | slow_hot | extracted core, schematic selectors | met |
| through_il | <= 3 dB | 1.626 | 2.107 | slow_hot | extracted core, schematic selectors | met |
| settling | <= 100 ns |  | 70.69 | slow_cold | extracted core, schematic selectors | met |
| iddq | <= 2 uA | 0.6803 | 0.6803 | tt | extracted core, schematic selectors, decoder cells | met |
| iip3_m12_stretch | >= 26 dBm | 33.84 | 29.2 | slow_hot | extracted core, schematic selectors | stretch, met |
| ip1db_m12 | >= 0 dBm | 11.66 | 9.99 | slow_hot | extracted core, schematic selectors | stretch, met |
| model_agreement | <= 3 dB | 0.6 | 1.201 | slow_cold | model against transistors | met |
| decoder_bench | <= 0 | 0 | 0 | tt | decoder RTL in Icarus | met |
| decoder_reset | <= 0 | 0 | 0 | tt | decoder RTL in Icarus | met |
| flow_route | <= 0 | 0 | 0 | tt | routed decoder | met |
| flow_antenna | <= 0 | 0 | 0 | tt | routed decoder | met |
| flow_slack | >= 0 ns | 0.1565 | 0.1565 | tt | routed decoder | met |
| flow_derate | >= 5 % | 5 | 5 | tt | routed decoder | met |
| recovery_through | <= 10 mV | 0.1197 | 0.7828 | slow_cold | extracted core, schematic selectors | met |
| iip3_every_state_slow_hot | >= 26 dBm |  | 28.45 | slow_hot path=24 | extracted core, schematic selectors | met |
| return_loss_slow_cold_high | >= 10 dB |  | 12.1 | slow_cold vdd=1.32 | extracted core, schematic selectors | met |
| through_il_slow_cold_high | <= 3 dB |  | 1.379 | slow_cold vdd=1.32 | extracted core, schematic selectors | met |
| return_loss_fast_hot_low | >= 10 dB |  | 11.64 | fast_hot vdd=1.08 | extracted core, schematic selectors | met |
| through_il_fast_hot_low | <= 3 dB |  | 1.962 | fast_hot vdd=1.08 | extracted core, schematic selectors | met |
| step_error_mismatch | <= 0.4 dB |  | 0.0645 | tt temp=85 vdd=1.08 sample 7 | extracted core, schematic selectors | met |
| step_error_untrimmed_mismatch | reported |  | 0.027 to 0.0645 |  | extracted core, schematic selectors | reported |
| model_core_agreement | <= 3 dB | 0.543 | 1.445 | slow_cold | model against transistors | met |
| model_step_agreement | <= 0.1 dB | 0.0086 | 0.0109 | fast_hot | model against transistors | met |
| flow_clock_gate_direct | <= 0 | 0 | 0 | tt | routed decoder | met |
| ground_step_24 | <= 0.2 dB | 0.0474 | 0.0474 | tt | extracted core, schematic selectors | met |
| operating_input_through | >= 1 dBm |  | 1.77 | fast_hot path=0 | extracted core, schematic selectors | met |
| iip3_m12_goal | >= 31 dBm | 33.84 | 29.2 | slow_hot | extracted core, schematic selectors | stretch, missed |
| return_loss_goal | >= 11.4 dB | 11.93 | 11.09 | slow_hot | extracted core, schematic selectors | stretch, missed |
| through_il_goal | <= 2 dB | 1.626 | 2.107 | slow_hot | extracted core, schematic selectors | stretch, missed |
| core_iip3_m12 | >= 20 dBm | 38.88 | 35.2 | slow_hot | extracted core | met |
<!-- end results -->

The same run catches every planted fault with the core extracted: the
half-width M1 gives function_tt 0.6821 dB, the long selector gate resistor
settling 202.93 ns, the decoder without its break cycle 2511 failed checks in
decoder_bench, and the interchanged trim sub-legs fail LVS. The whole of
`.ci/run` took 17.6 minutes on 8 cores and 92.7 CPU-minutes (doc/cpu_time.rst
times it bench by bench). The M1 fault also moves the model's figures
(doc/fault_model.txt, `make fault-model`, run on an earlier design).

slow_hot is the worst corner of every RF row except the through state's
compression. In the CI run of commit 426481c (extracted core, schematic
selectors) every attenuating state there gives at least +28.45 dBm of
IIP3 (row iip3_every_state_slow_hot, -24 dB state), with 11.09 dB of return
loss and 2.107 dB of through loss. The through state's P0.1dB is lowest at
fast_hot (+1.77 dBm), which sets the maximum operating input of +1 dBm, and
+10 dBm stays the absolute maximum rating. With the package ground model of
0.5 nH on each of VSSI, VSSO and VSS and 50 pH common, the -24 dB step moves
0.047 dB at 1 GHz (row ground_step_24) and 0.45 dB at 2.5 GHz (make
ground-sweep at commit 8736a63, extracted core), so the
datasheet limits each ground pin to 0.17 nH where the step must hold within
0.1 dB at 2.5 GHz. The IIP3 goal of +31 dBm at -12 dB, the return-loss goal
of 11.4 dB and the through-loss goal of 2.0 dB are missed at slow_hot and
stand in signoff/pending with their figures, beside the through state's miss
of the +28 dBm goal of every state and the 2.5 GHz ground figure that has no
answer at 0.5 nH a pin. The other open items there are
parts not built yet: the drawn selectors, buffers and top level with their
locked rows, the RC check of the ground returns that waits on them, and the
T variant.

`signoff run --release` ran on both configurations in the same clone right
after the CI run of commit 426481c. signoff/eldstep.toml and
signoff/eldstep_core.toml both ended SIGNOFF PASS under the release bars,
with the same figures and every planted fault caught. Sign-off's release
bars judge only its own items, and none of its items stands open. The
project's own open items in signoff/pending (the three missed goals and the
parts not built yet) still stand, so no release of the macro is cut until
the drawn selectors, buffers and top level are built and signed off.

The figures of every state at every corner, from `make states`, are in
doc/states_table.txt and section 6 of doc/datasheet.rst.

The crossings of the process, supply and temperature ranges ran on the
present design with att_core extracted (`make crossings` at commit bb6c75a,
doc/crossings.rst), and every row was met there.

## Use

The project needs the sign-off command `signoff`, ngspice with its Icarus
co-simulation library, Icarus Verilog, KLayout, Magic and netgen, Yosys with
read_slang, OpenROAD with its stock flow under `$FLOW_HOME`, and the IHP
SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending.

The typical-corner benches (settling at its slow cold corner) run with

    make table

and the tests run as CI runs them with

    make ci

One bench at one corner runs with `make bench BENCH=iip3 CORNER=tt`. The
IM3 floor of the two-tone bench is `make floor`, and the width solver's table
is regenerated with `make sizing`. Outside CI, `make crossings` runs every
bench at the crossings of the ranges, `make states` runs IIP3 at 1 and
2.4 GHz, P0.1dB and P1dB of every state at every corner, `make
selector-search-states` repeats the selector search over every state with the
model (`make selector-search` the earlier one for -12 dB), `make
ground-sweep` runs the ground bench over the package inductances, `make
fault-model` runs the model bench with the M1 fault, `make flow` takes the decoder through the OpenROAD flow alone, and
`make vss-return` checks that the drawn VSSI, VSSO and VSS metal stays
apart. `make bench` and
`make table` run without mismatch samples unless SAMPLES is set.

## Layout of the repository

| folder  | contents |
|---------|----------|
| cells   | one SPICE subcircuit a file, and the top level |
| rtl     | the decoder, its reference model, testbenches and builds |
| flow    | the decoder's OpenROAD configuration, constraints and run script |
| benches | ngspice decks and their post scripts |
| eldstep | sizing solver, model, measurements and trim procedure |
| signoff | sign-off configuration, locked limits, open items |
| tests   | unit tests, cases, fixtures and planted faults |
| doc     | datasheet, design review, crossings, solver and model tables, CPU times |
| notes   | one note for each design failure met |
