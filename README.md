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

## Results

RESULTS_TABLE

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
