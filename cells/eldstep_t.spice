* ---------------------------------------------------------------------------
* eldstep_t.spice  T step attenuator top level
* ---------------------------------------------------------------------------

.subckt eldstep_t RFIN RFOUT VDD VSS EN0 EN3 EN6 EN9 EN12 EN15 EN18 EN21 SH0 SH3 SH6 SH9 SH12 SH15 SH18 SH21
+ TG3_0 TG3_1 TG3_2 TG3_3 TG6_0 TG6_1 TG6_2 TG6_3 TG9_0 TG9_1 TG9_2 TG9_3
+ TG12_0 TG12_1 TG12_2 TG12_3 TG15_0 TG15_1 TG15_2 TG15_3 TG18_0 TG18_1 TG18_2 TG18_3
+ TG21_0 TG21_1 TG21_2 TG21_3

* ---- through path and T branches ----
XATT RFIN RFOUT G0 G3 G6 G9 G12 G15 G18 G21 S0 S3 S6 S9 S12 S15 S18 S21
+ T3_0 T3_1 T3_2 T3_3 T6_0 T6_1 T6_2 T6_3 T9_0 T9_1 T9_2 T9_3 T12_0 T12_1
+ T12_2 T12_3 T15_0 T15_1 T15_2 T15_3 T18_0 T18_1 T18_2 T18_3 T21_0 T21_1 T21_2 T21_3 VSS att_t

* ---- port rails ----
* Estimated until att_t is drawn. The eight paths are stacked at about a 20 um
* pitch, the widest switch (M1 of the 21 dB branch, 56 fingers) setting it, and
* each port runs the length of the stack on TopMetal1 2 um wide, 0.0861 fF/um
* over the substrate (5.649 aF/um2 x 2 um plus 2 x 37.383 aF/um of edge).
* 8 x 20 um = 160 um, 160 x 0.0861 fF = 13.8 fF
Cest_rfin  RFIN  VSS 13.8f
Cest_rfout RFOUT VSS 13.8f

* ---- DC return of the RF ports ----
* The ports are AC-coupled in use, and in the through state nothing else
* ties them to VSS. About 10 kohm each, 0.02 dB of loss in 50 ohm.
XRBI RFIN  VSS VSS rhigh w=0.5u l=3.6u b=0
XRBO RFOUT VSS VSS rhigh w=0.5u l=3.6u b=0

* ---- gate buffers ----
XBEN0     EN0     G0     VDD VSS gate_drv
XBEN3     EN3     G3     VDD VSS gate_drv
XBEN6     EN6     G6     VDD VSS gate_drv
XBEN9     EN9     G9     VDD VSS gate_drv
XBEN12    EN12    G12    VDD VSS gate_drv
XBEN15    EN15    G15    VDD VSS gate_drv
XBEN18    EN18    G18    VDD VSS gate_drv
XBEN21    EN21    G21    VDD VSS gate_drv
XBSH0     SH0     S0     VDD VSS gate_drv
XBSH3     SH3     S3     VDD VSS gate_drv
XBSH6     SH6     S6     VDD VSS gate_drv
XBSH9     SH9     S9     VDD VSS gate_drv
XBSH12    SH12    S12    VDD VSS gate_drv
XBSH15    SH15    S15    VDD VSS gate_drv
XBSH18    SH18    S18    VDD VSS gate_drv
XBSH21    SH21    S21    VDD VSS gate_drv
XBT3_0    TG3_0   T3_0   VDD VSS gate_drv
XBT3_1    TG3_1   T3_1   VDD VSS gate_drv
XBT3_2    TG3_2   T3_2   VDD VSS gate_drv
XBT3_3    TG3_3   T3_3   VDD VSS gate_drv
XBT6_0    TG6_0   T6_0   VDD VSS gate_drv
XBT6_1    TG6_1   T6_1   VDD VSS gate_drv
XBT6_2    TG6_2   T6_2   VDD VSS gate_drv
XBT6_3    TG6_3   T6_3   VDD VSS gate_drv
XBT9_0    TG9_0   T9_0   VDD VSS gate_drv
XBT9_1    TG9_1   T9_1   VDD VSS gate_drv
XBT9_2    TG9_2   T9_2   VDD VSS gate_drv
XBT9_3    TG9_3   T9_3   VDD VSS gate_drv
XBT12_0   TG12_0  T12_0  VDD VSS gate_drv
XBT12_1   TG12_1  T12_1  VDD VSS gate_drv
XBT12_2   TG12_2  T12_2  VDD VSS gate_drv
XBT12_3   TG12_3  T12_3  VDD VSS gate_drv
XBT15_0   TG15_0  T15_0  VDD VSS gate_drv
XBT15_1   TG15_1  T15_1  VDD VSS gate_drv
XBT15_2   TG15_2  T15_2  VDD VSS gate_drv
XBT15_3   TG15_3  T15_3  VDD VSS gate_drv
XBT18_0   TG18_0  T18_0  VDD VSS gate_drv
XBT18_1   TG18_1  T18_1  VDD VSS gate_drv
XBT18_2   TG18_2  T18_2  VDD VSS gate_drv
XBT18_3   TG18_3  T18_3  VDD VSS gate_drv
XBT21_0   TG21_0  T21_0  VDD VSS gate_drv
XBT21_1   TG21_1  T21_1  VDD VSS gate_drv
XBT21_2   TG21_2  T21_2  VDD VSS gate_drv
XBT21_3   TG21_3  T21_3  VDD VSS gate_drv

.ends eldstep_t
