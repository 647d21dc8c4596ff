* ---------------------------------------------------------------------------
* eldstep.spice  step attenuator top level
* ---------------------------------------------------------------------------

.subckt eldstep RFIN RFOUT VDD VSS VSSI VSSO EN0 EN6 EN12 EN18 EN24 SH6 SH12 SH18 SH24
+ TG6_0 TG6_1 TG6_2 TG6_3 TG12_0 TG12_1 TG12_2 TG12_3
+ TG18_0 TG18_1 TG18_2 TG18_3 TG24_0 TG24_1 TG24_2 TG24_3

* ---- selectors and through wire ----
* P0 is the through wire, shared by both selectors. The output selector has
* its own cell, since its -12 dB switch carries a quarter of the input's
* current and its switches load RFOUT rather than RFIN.
XSELI RFIN  P0 P6 P12 P18 P24 G0 G6 G12 G18 G24 VSS selector_in
XSELO RFOUT P0 Q6 Q12 Q18 Q24 G0 G6 G12 G18 G24 VSS selector_out

* ---- wires between the selectors and the drawn core ----
* TopMetal1 2 um wide, 0.0861 fF/um over the substrate (5.649 aF/um2 x 2 um
* plus 2 x 37.383 aF/um of edge). Port positions are read from the labels
* of the drawn core (make layout), measured from the lower left corner of
* its 124.6 x 119.5 um outline. The I ports lie on its left edge at y = 29.4,
* 59.0, 89.0 and 118.7 um, and the straps of the O ports end at x = 123.9,
* 116.7, 124.1 and 124.6 um at the same heights. Each selector sits 10 um
* beside the core, centred at y = 74.0 um between the lowest and highest
* port, and each wire runs across the gap and then along the core.
* 10 + 44.6 um = 54.6 um
Cest_p6  P6  VSS 4.7f
* 10 + 15.1 um = 25.1 um
Cest_p12 P12 VSS 2.2f
* 10 + 14.9 um = 24.9 um
Cest_p18 P18 VSS 2.1f
* 10 + 44.6 um = 54.6 um
Cest_p24 P24 VSS 4.7f
* 10.7 + 44.6 um = 55.3 um
Cest_q6  Q6  VSS 4.8f
* 17.9 + 15.1 um = 33.0 um
Cest_q12 Q12 VSS 2.8f
* 10.5 + 14.9 um = 25.4 um
Cest_q18 Q18 VSS 2.2f
* 10.0 + 44.6 um = 54.6 um
Cest_q24 Q24 VSS 4.7f
* through wire from selector to selector past the core, 10 + 124.6 + 10 um = 144.6 um
Cest_p0  P0  VSS 12.5f

* ---- Pi branches with trim banks ----
* The shunt legs return on VSSI (input side) and VSSO (output side), which
* the level above grounds on separate paths, so that a common ground
* inductance does not move the steps. Bodies stay on VSS.
XCORE P6 Q6 P12 Q12 P18 Q18 P24 Q24 G6 G12 G18 G24 S6 S12 S18 S24
+ T6_0 T6_1 T6_2 T6_3 T12_0 T12_1 T12_2 T12_3
+ T18_0 T18_1 T18_2 T18_3 T24_0 T24_1 T24_2 T24_3 VSSI VSSO VSS att_core

* ---- DC return of the RF ports ----
* The ports are AC-coupled in use, and in the through state nothing else
* ties them to ground, so a blocker that opens the drain junctions would
* leave them charged near +0.5 V. About 10 kohm each, 0.02 dB of loss in
* 50 ohm. Each returns on its own side's shunt ground.
XRBI RFIN  VSSI VSS rhigh w=0.5u l=3.6u b=0
XRBO RFOUT VSSO VSS rhigh w=0.5u l=3.6u b=0

* ---- gate buffers ----
XBEN0   EN0    G0    VDD VSS gate_drv
XBEN6   EN6    G6    VDD VSS gate_drv
XBEN12  EN12   G12   VDD VSS gate_drv
XBEN18  EN18   G18   VDD VSS gate_drv
XBEN24  EN24   G24   VDD VSS gate_drv
XBSH6   SH6    S6    VDD VSS gate_drv
XBSH12  SH12   S12   VDD VSS gate_drv
XBSH18  SH18   S18   VDD VSS gate_drv
XBSH24  SH24   S24   VDD VSS gate_drv
XBT6_0  TG6_0  T6_0  VDD VSS gate_drv
XBT6_1  TG6_1  T6_1  VDD VSS gate_drv
XBT6_2  TG6_2  T6_2  VDD VSS gate_drv
XBT6_3  TG6_3  T6_3  VDD VSS gate_drv
XBT12_0 TG12_0 T12_0 VDD VSS gate_drv
XBT12_1 TG12_1 T12_1 VDD VSS gate_drv
XBT12_2 TG12_2 T12_2 VDD VSS gate_drv
XBT12_3 TG12_3 T12_3 VDD VSS gate_drv
XBT18_0 TG18_0 T18_0 VDD VSS gate_drv
XBT18_1 TG18_1 T18_1 VDD VSS gate_drv
XBT18_2 TG18_2 T18_2 VDD VSS gate_drv
XBT18_3 TG18_3 T18_3 VDD VSS gate_drv
XBT24_0 TG24_0 T24_0 VDD VSS gate_drv
XBT24_1 TG24_1 T24_1 VDD VSS gate_drv
XBT24_2 TG24_2 T24_2 VDD VSS gate_drv
XBT24_3 TG24_3 T24_3 VDD VSS gate_drv

.ends eldstep
