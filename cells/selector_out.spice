* ---------------------------------------------------------------------------
* selector_out.spice  Output selector, five series switches on RFOUT
* ---------------------------------------------------------------------------
* Widths follow the selector search at the worst of five corners (the
* datasheet's selector search section), and every gate rhigh scales as 1/W
* so that Rg Cg stays 6 ns at tt. Its off switches see the attenuated
* signal, so each path's output switch takes up the on-resistance that its
* narrowed input switch gave away.

.subckt selector_out COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS

* ---- through path ----
* 8 ohm at tt, return loss against through loss as before the search
XM0           COM       gate0        P0        VSS sg13_lv_nmos w=81.345u l=0.13u ng=33
XRG0          G0        gate0        VSS rhigh w=0.5u l=13.32u b=0

* ---- -6 dB path ----
* with the input switch, holds the -6 dB step drift within 0.15 dB
XM6           COM       gate6        P6        VSS sg13_lv_nmos w=84.15u l=0.13u ng=34
XRG6          G6        gate6        VSS rhigh w=0.5u l=12.88u b=0

* ---- -12 dB path ----
* a quarter of the input current, but its IM3 still counts at slow_hot
XM12          COM       gate12       P12       VSS sg13_lv_nmos w=97.11u l=0.13u ng=39
XRG12         G12       gate12       VSS rhigh w=0.5u l=11.15u b=0

* ---- -18 dB path ----
* with the input switch, holds the -18 dB step drift
XM18          COM       gate18       P18       VSS sg13_lv_nmos w=70.325u l=0.13u ng=29
XRG18         G18       gate18       VSS rhigh w=0.5u l=15.43u b=0

* ---- -24 dB path ----
* with the input switch, holds the -24 dB step drift
XM24          COM       gate24       P24       VSS sg13_lv_nmos w=69.44u l=0.13u ng=28
XRG24         G24       gate24       VSS rhigh w=0.5u l=15.63u b=0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* COM spans the five switches stacked beside the core, as in the input
* selector: 100 um of TopMetal1 2 um wide, 8.6 fF.
Cest_com      COM       VSS       8.6f

.ends selector_out
