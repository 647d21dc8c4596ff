* ---------------------------------------------------------------------------
* selector.spice  Five-way series switch selector
* ---------------------------------------------------------------------------
* Each path's switch is sized with its branch so that the step does not move
* to first order as every on-resistance scales, the through switch at 8 ohm.
* The selectors stay outside the branches' IM3 cancellation. Gates are fed
* through rhigh for Rg Cg of 6 ns at tt, so that an on switch follows the
* channel at RF and an off switch floats with the signal.
* Sizes follow doc/sizing_table.txt at tt.

.subckt selector COM P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS

* through path
XM0           COM       gate0        P0        VSS sg13_lv_nmos w=81.345u l=0.13u ng=33
XRG0          G0        gate0        VSS rhigh w=0.5u l=13.33u b=0

* -6 dB path
XM6           COM       gate6        P6        VSS sg13_lv_nmos w=101.885u l=0.13u ng=41
XRG6          G6        gate6        VSS rhigh w=0.5u l=10.62u b=0

* -12 dB path
XM12          COM       gate12       P12       VSS sg13_lv_nmos w=88.2u l=0.13u ng=36
XRG12         G12       gate12       VSS rhigh w=0.5u l=12.28u b=0

* -18 dB path
XM18          COM       gate18       P18       VSS sg13_lv_nmos w=81.18u l=0.13u ng=33
XRG18         G18       gate18       VSS rhigh w=0.5u l=13.35u b=0

* -24 dB path
XM24          COM       gate24       P24       VSS sg13_lv_nmos w=76.415u l=0.13u ng=31
XRG24         G24       gate24       VSS rhigh w=0.5u l=14.19u b=0

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* COM spans the five switches stacked beside the core, about 100 um of
* TopMetal1 2 um wide at 5.649 aF/um2 and 2 x 37.383 aF/um of edge to the
* substrate: 100 x 0.0861 fF = 8.6 fF. The wires from the paths to the core
* are loaded in the top level, where their lengths are known.
Cest_com      COM       VSS       8.6f

.ends selector
