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
RFIN ----o|  selector  |--P0 ---- through ------- |  selector  |o---- RFOUT
          |   (input)  |--P6  [ Pi -6 dB  + trim ]|  (output)  |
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
drawing is 285 by 260 um, att_core.area_um2 = 74083 and att_core.wiring_fF =
3457 (signoff run of signoff/eldstep_core.toml, commit 2755019, extracted).
The cancellation paper (Cheng et al., section V) reports 50 by 30 um for its
four-branch Pi system and 0.0054 mm2 with its decoder, with smaller switches
than eldstep's selectors and shunt legs. Every bench of signoff/eldstep.toml
simulates the core's Magic extraction with parallel fingers and strips merged
(`make extracted`, layout/merge_parallel.py), which keeps every capacitor.
The picture is doc/att_core_layout.png, rendered by `make layout-png`.

## Results

The table below is taken from sign-off's spec/table.md of the CI run of
commit a6f3a85 (fresh clone, `bash .ci/run`, verdict SIGNOFF OPEN). Every
figure in it comes from the schematic with estimated wire loads, before the
core was drawn and before settling was counted from the code change. Since
then, with att_core extracted, the sparam bench reads 11.685 dB of return loss
and 1.825 dB of through loss at slow_cold, the function bench 0.091 dB at tt,
and the core's -12 dB branch alone +38.37 dBm at tt on the schematic; on the
schematic settling from the code change reads 72.25 ns at slow_cold. The table
is to be renewed from the first CI run with the extracted core, and the rows
marked open are listed in signoff/pending.

| row | limit | worst | where | status |
|-----|-------|-------|-------|--------|
| function_tt: largest step deviation at 1 GHz, trim code 8 | at most 0.5 dB | 0.026 dB | tt | met |
| function: the same at every corner | at most 1.0 dB | 0.140 dB | fast_hot | met |
| step_error: trimmed at 27 C, 1.2 V, every supply and temperature | at most 0.4 dB | 0.053 dB | fast_hot, 85 C, 1.08 V | met |
| step_error_untrimmed: error at trim code 8 | reported | 0.163 dB (greatest) | all 27 points | reported |
| iip3_m12: two-tone IIP3 at -12 dB | at least +20 dBm | +29.98 dBm | slow_cold | met |
| iip3_m12_mismatch: 20 fixed-seed samples | at least +17 dBm | +33.51 dBm | tt | met |
| return_loss: 0.4 to 2.5 GHz, every state, codes 0, 8, 15 | at least 10 dB | 11.73 dB | slow_cold | met |
| through_il: at 2.5 GHz | at most 3.0 dB | 1.82 dB | slow_cold | met |
| settling: within 0.1 dB after a code change | at most 100 ns | 52.8 ns | slow_cold | met |
| iddq: static code, analog macro only | at most 2 uA | 0.019 uA | tt | met, decoder share open |
| iip3_m12_stretch | at least +26 dBm | +29.98 dBm | slow_cold | met (stretch) |
| ip1db_m12: input 1 dB compression at -12 dB | at least 0 dBm | +11.28 dBm | fast_hot | met (stretch) |
| recovery_through: port DC 2 us after a +10 dBm blocker (own row) | at most 10 mV | 0.76 mV | slow_cold | met |
| model_agreement | at most 3 dB | | | open, model not built |
| decoder_bench, decoder_reset | 0 | | | open, bench not built |
| flow_route, flow_antenna, flow_slack, flow_derate | see limits | | | open, flow not built |

## Use

The project needs the sign-off command `signoff`, ngspice with its Icarus
co-simulation library, Icarus Verilog and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending.

The typical-corner benches (settling at its slow cold corner) run with

    make table

and the tests run as CI runs them with

    make ci

One bench at one corner runs with `make bench BENCH=iip3 CORNER=tt`. The
IM3 floor of the two-tone bench is `make floor`, and the width solver's table
is regenerated with `make sizing`.

## Layout of the repository

| folder  | contents |
|---------|----------|
| cells   | one SPICE subcircuit a file, and the top level |
| rtl     | the decoder, its co-simulation wrapper and build |
| benches | ngspice decks and their post scripts |
| eldstep | sizing solver, measurements and trim procedure |
| signoff | sign-off configuration, locked limits, open items |
| tests   | unit tests, cases, fixtures and planted faults |
| doc     | design review, solver table, CPU times |
| notes   | one note for each design failure met |
