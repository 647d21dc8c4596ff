* ---------------------------------------------------------------------------
* selector_in.spice  Input selector, five series switches on RFIN
* ---------------------------------------------------------------------------
* Widths follow the selector search at the worst of five corners (the
* datasheet's selector search section), and every gate rhigh scales as 1/W
* so that Rg Cg stays 6 ns at tt. An off switch hangs its nonlinear
* capacitance on RFIN in every state, so the paths that are not -12 dB are
* as narrow as step drift and through loss allow.

.subckt selector_in COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS

* ---- through path ----
* narrowed until through loss reaches 2.15 dB at slow_hot
XM0           COM       gate0        P0        VSS sg13_lv_nmos w=73.95u l=0.13u ng=30
XRG0          G0        gate0        VSS rhigh w=0.5u l=14.67u b=0

* ---- -6 dB path ----
* narrow for less off capacitance on RFIN, drift held by the output switch
XM6           COM       gate6        P6        VSS sg13_lv_nmos w=56.12u l=0.13u ng=23
XRG6          G6        gate6        VSS rhigh w=0.5u l=19.36u b=0

* ---- -12 dB path ----
* carries the whole input current, so it sets IIP3 at the slow corners
XM12          COM       gate12       P12       VSS sg13_lv_nmos w=144.42u l=0.13u ng=58
XRG12         G12       gate12       VSS rhigh w=0.5u l=7.46u b=0

* ---- -18 dB path ----
* narrow for less off capacitance on RFIN, drift held by the output switch
XM18          COM       gate18       P18       VSS sg13_lv_nmos w=46.93u l=0.13u ng=19
XRG18         G18       gate18       VSS rhigh w=0.5u l=23.17u b=0

* ---- -24 dB path ----
* as -18 dB
XM24          COM       gate24       P24       VSS sg13_lv_nmos w=44.19u l=0.13u ng=18
XRG24         G24       gate24       VSS rhigh w=0.5u l=24.61u b=0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* COM spans the five switches stacked beside the core, about 100 um of
* TopMetal1 2 um wide at 5.649 aF/um2 and 2 x 37.383 aF/um of edge to the
* substrate: 100 x 0.0861 fF = 8.6 fF. The wires from the paths to the core
* are loaded in the top level, where their lengths are known.
Cest_com      COM       VSS       8.6f

.ends selector_in
