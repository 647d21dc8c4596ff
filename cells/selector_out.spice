* ---------------------------------------------------------------------------
* selector_out.spice  Output selector, five series switches on RFOUT
* ---------------------------------------------------------------------------
* Widths come from the selector search (doc/selector_search.txt). Each
* output switch sets its path's on-resistance sum back to the drift-null
* value of the sizing table after the input switch moved. Every gate rhigh
* scales as 1/W, so Rg Cg stays 6 ns at tt.

.subckt selector_out COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS

* ---- through path ----
* takes the on-resistance the input switch gave up
XM0           COM       gate0        P0        VSS sg13_lv_nmos w=90.835u l=0.13u ng=37
XRG0          G0        gate0        VSS rhigh w=0.5u l=11.92u b=0

* ---- -6 dB path ----
* takes the on-resistance the input switch gave up
XM6           COM       gate6        P6        VSS sg13_lv_nmos w=133.11u l=0.13u ng=54
XRG6          G6        gate6        VSS rhigh w=0.5u l=8.10u b=0

* ---- -12 dB path ----
* gives back the on-resistance of the wider input switch
XM12          COM       gate12       P12       VSS sg13_lv_nmos w=62.79u l=0.13u ng=26
XRG12         G12       gate12       VSS rhigh w=0.5u l=17.29u b=0

* ---- -18 dB path ----
* takes the on-resistance the input switch gave up
XM18          COM       gate18       P18       VSS sg13_lv_nmos w=106.21u l=0.13u ng=43
XRG18         G18       gate18       VSS rhigh w=0.5u l=10.18u b=0

* ---- -24 dB path ----
* takes the on-resistance the input switch gave up
XM24          COM       gate24       P24       VSS sg13_lv_nmos w=100u l=0.13u ng=40
XRG24         G24       gate24       VSS rhigh w=0.5u l=10.82u b=0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* COM spans the five switches stacked beside the core, as in the input
* selector: 100 um of TopMetal1 2 um wide, 8.6 fF.
Cest_com      COM       VSS       8.6f

.ends selector_out
