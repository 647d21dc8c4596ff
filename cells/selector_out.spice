* ---------------------------------------------------------------------------
* selector_out.spice  Output selector, five series switches on RFOUT
* ---------------------------------------------------------------------------
* Widths come from the selector search over every attenuating state
* (doc/selector_search_states.txt). Each output switch sets its path's
* on-resistance sum back to the drift-null value of the sizing table after
* the input switch moved. Every gate rhigh scales as 1/W, so Rg Cg stays
* 6 ns at tt.

.subckt selector_out COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS

* ---- through path ----
* takes the on-resistance the input switch gave up
XM0           COM       gate0        P0        VSS sg13_lv_nmos w=90.835u l=0.13u ng=37
XRG0          G0        gate0        VSS rhigh w=0.5u l=11.92u b=0

* ---- -6 dB path ----
* gives back the on-resistance of the wider input switch
XM6           COM       gate6        P6        VSS sg13_lv_nmos w=93.29u l=0.13u ng=38
XRG6          G6        gate6        VSS rhigh w=0.5u l=11.61u b=0

* ---- -12 dB path ----
* gives back the on-resistance of the wider input switch
XM12          COM       gate12       P12       VSS sg13_lv_nmos w=80.685u l=0.13u ng=33
XRG12         G12       gate12       VSS rhigh w=0.5u l=13.43u b=0

* ---- -18 dB path ----
* gives back the on-resistance of the wider input switch
XM18          COM       gate18       P18       VSS sg13_lv_nmos w=67.62u l=0.13u ng=28
XRG18         G18       gate18       VSS rhigh w=0.5u l=16.05u b=0

* ---- -24 dB path ----
* gives back the on-resistance of the wider input switch
XM24          COM       gate24       P24       VSS sg13_lv_nmos w=56.925u l=0.13u ng=23
XRG24         G24       gate24       VSS rhigh w=0.5u l=19.08u b=0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* COM spans the five switches stacked beside the core, as in the input
* selector: 100 um of TopMetal1 2 um wide, 8.6 fF.
Cest_com      COM       VSS       8.6f

.ends selector_out
