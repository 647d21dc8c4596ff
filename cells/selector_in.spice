* ---------------------------------------------------------------------------
* selector_in.spice  Input selector, five series switches on RFIN
* ---------------------------------------------------------------------------
* Widths come from the selector search over every attenuating state
* (doc/selector_search_states.txt). Each path's input and output switches
* keep the on-resistance sum that nulls its step drift, so the untrimmed
* steps stay where the branches put them. Every gate rhigh scales as 1/W,
* so Rg Cg stays 6 ns at tt.

.subckt selector_in COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS

* ---- through path ----
* narrowed for less capacitance on RFIN, through loss 2.14 dB at slow_hot
XM0           COM       gate0        P0        VSS sg13_lv_nmos w=73.65u l=0.13u ng=30
XRG0          G0        gate0        VSS rhigh w=0.5u l=14.73u b=0

* ---- -6 dB path ----
* carries the whole input current, so it sets this state's IIP3
XM6           COM       gate6        P6        VSS sg13_lv_nmos w=112.275u l=0.13u ng=45
XRG6          G6        gate6        VSS rhigh w=0.5u l=9.63u b=0

* ---- -12 dB path ----
* carries the whole input current, so it sets this state's IIP3
XM12          COM       gate12       P12       VSS sg13_lv_nmos w=97.305u l=0.13u ng=39
XRG12         G12       gate12       VSS rhigh w=0.5u l=11.12u b=0

* ---- -18 dB path ----
* carries the whole input current, so it sets this state's IIP3
XM18          COM       gate18       P18       VSS sg13_lv_nmos w=101.68u l=0.13u ng=41
XRG18         G18       gate18       VSS rhigh w=0.5u l=10.64u b=0

* ---- -24 dB path ----
* widest, since the -24 dB state is the least linear at equal width
XM24          COM       gate24       P24       VSS sg13_lv_nmos w=116.325u l=0.13u ng=47
XRG24         G24       gate24       VSS rhigh w=0.5u l=9.29u b=0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* COM spans the five switches stacked beside the core, about 100 um of
* TopMetal1 2 um wide at 5.649 aF/um2 and 2 x 37.383 aF/um of edge to the
* substrate: 100 x 0.0861 fF = 8.6 fF. The wires from the paths to the core
* are loaded in the top level, where their lengths are known.
Cest_com      COM       VSS       8.6f

.ends selector_in
