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
3457 (CI run of commit b0ad448, extracted).
The cancellation paper (Cheng et al., section V) reports 50 by 30 um for its
four-branch Pi system and 0.0054 mm2 with its decoder, with smaller switches
than eldstep's selectors and shunt legs. Every bench of signoff/eldstep.toml
simulates the core's Magic extraction with parallel fingers and strips merged
(`make extracted`, layout/merge_parallel.py), which keeps every capacitor.
The picture is doc/att_core_layout.png, rendered by `make layout-png`.

## Results

The table below is taken from sign-off's report of the CI run of commit
b0ad448 (fresh clone with an empty HOME, `bash .ci/run`). signoff/eldstep.toml
ends SIGNOFF OPEN and signoff/eldstep_core.toml SIGNOFF PASS. att_core is
simulated as its extracted layout (merged by `make extracted`), while the
selectors and gate buffers stay schematic with estimated wire loads computed
from the drawn core's port positions. The rows marked open are listed in
signoff/pending.

| row | limit | worst | where | status |
|-----|-------|-------|-------|--------|
| function_tt: largest step deviation at 1 GHz, trim code 8 | at most 0.5 dB | 0.091 dB | tt | met |
| function: the same at every corner | at most 1.0 dB | 0.189 dB | fast_hot | met |
| step_error: trimmed at 27 C, 1.2 V, every supply and temperature | at most 0.4 dB | 0.038 dB | tt, -40 C, 1.32 V | met |
| step_error_untrimmed: error at trim code 8 | reported | 0.013 to 0.189 dB | 27 points | reported |
| step_error_mismatch: 10 samples at tt, 85 C, 1.08 V | at most 0.4 dB | 0.067 dB | sample 9 | met |
| iip3_m12: two-tone IIP3 at -12 dB | at least +20 dBm | +28.83 dBm | slow_cold | met |
| iip3_m12_mismatch: 20 fixed-seed samples | at least +17 dBm | +32.68 dBm | tt | met |
| core_iip3_m12: -12 dB branch of att_core alone | at least +20 dBm | +32.55 dBm | slow_cold | met |
| return_loss: 0.4 to 2.5 GHz, every state, codes 0, 8, 15 | at least 10 dB | 11.69 dB | slow_cold | met |
| through_il: at 2.5 GHz | at most 3.0 dB | 1.83 dB | slow_cold | met |
| settling: within 0.1 dB, counted from the code change | at most 100 ns | 71.5 ns | slow_cold | met |
| iddq: static code, analog macro only | at most 2 uA | 0.019 uA | tt | met, decoder share open |
| iip3_m12_stretch | at least +26 dBm | +28.83 dBm | slow_cold | met (stretch) |
| ip1db_m12: input 1 dB compression at -12 dB | at least 0 dBm | +11.1 dBm | fast_hot | met (stretch) |
| recovery_through: port DC 2 us after a +10 dBm blocker (own row) | at most 10 mV | 0.75 mV | slow_cold | met |
| model_agreement | at most 3 dB | | | open, model not built |
| decoder_bench, decoder_reset | 0 | | | open, bench not built |
| flow_route, flow_antenna, flow_slack, flow_derate | see limits | | | open, flow not built |

The same run catches every planted fault with the core extracted: the
half-width M1 gives function_tt 0.772 dB, the long selector gate resistor
settling 202.9 ns, and the interchanged trim sub-legs fail LVS. The supply
crossings of the sparam bench (own rows) read 12.20 dB and 1.38 dB at
slow_cold with 1.32 V, and 11.76 dB and 1.96 dB at fast_hot with 1.08 V. The
crossings of process against passives and of temperature against supply ran
on the schematic (doc/crossings.rst).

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
