* att_core -12 dB branch alone, two tones of -15 dBm at 1.00 and 1.03 GHz
* ---------------------------------------------------------------------------
* core_iip3.sp  IIP3 of the drawn core's -12 dB branch
* ---------------------------------------------------------------------------

* ---- two tones behind 50 ohm, pads and load ----
* 0.1125 V EMF behind 50 ohm is -15 dBm available per tone
VT1 src mid dc 0 sin(0 0.1125 1.00g)
VT2 mid 0   dc 0 sin(0 0.1125 1.03g)
RS  src i12 50
CPI i12 0   100f
CPO o12 0   100f
RL  o12 0   50

* ---- gate drive, -12 dB on at trim code 8 ----
* Each gate is fed from a DC level behind 400 ohm, the output resistance
* of a gate_drv buffer. G12 then reaches M1 through the core's own rhigh.
VON  on  0 dc {vdd}
VOFF off 0 dc 0
RG6    off g6    400
RG12   on  g12   400
RG18   off g18   400
RG24   off g24   400
RS6    off s6    400
RS12   on  s12   400
RS18   off s18   400
RS24   off s24   400
RT6_0  off t6_0  400
RT6_1  off t6_1  400
RT6_2  off t6_2  400
RT6_3  off t6_3  400
RT12_0 off t12_0 400
RT12_1 off t12_1 400
RT12_2 off t12_2 400
RT12_3 on  t12_3 400
RT18_0 off t18_0 400
RT18_1 off t18_1 400
RT18_2 off t18_2 400
RT18_3 off t18_3 400
RT24_0 off t24_0 400
RT24_1 off t24_1 400
RT24_2 off t24_2 400
RT24_3 off t24_3 400

* ---- core ----
XCORE i6 o6 i12 o12 i18 o18 i24 o24 g6 g12 g18 g24 s6 s12 s18 s24
+ t6_0 t6_1 t6_2 t6_3 t12_0 t12_1 t12_2 t12_3
+ t18_0 t18_1 t18_2 t18_3 t24_0 t24_1 t24_2 t24_3 0 att_core

* ---- other branches behind their off selector switches ----
* The selectors' own switches and gate resistors (cells/selector_in.spice at
* I12, cells/selector_out.spice at O12), off with their gates at VSS through
* rhigh, as the macro leaves them.
XMI6   i12 gi6  i6  0 sg13_lv_nmos w=82.5u l=0.13u ng=33
XRI6   off gi6  0 rhigh w=0.5u l=13.14u b=0
XMO6   o12 go6  o6  0 sg13_lv_nmos w=133.11u l=0.13u ng=54
XRO6   off go6  0 rhigh w=0.5u l=8.10u b=0
XMI18  i12 gi18 i18 0 sg13_lv_nmos w=65.745u l=0.13u ng=27
XRI18  off gi18 0 rhigh w=0.5u l=16.51u b=0
XMO18  o12 go18 o18 0 sg13_lv_nmos w=106.21u l=0.13u ng=43
XRO18  off go18 0 rhigh w=0.5u l=10.18u b=0
XMI24  i12 gi24 i24 0 sg13_lv_nmos w=61.875u l=0.13u ng=25
XRI24  off gi24 0 rhigh w=0.5u l=17.55u b=0
XMO24  o12 go24 o24 0 sg13_lv_nmos w=100u l=0.13u ng=40
XRO24  off go24 0 rhigh w=0.5u l=10.82u b=0

* ---- accuracy, as the macro's two-tone bench ----
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
save v(o12)

* 45 ns start-up, then one 33.33 ns beat period
tran 4p 78.334n 44.9n 4p
wrdata iip3.txt v(o12)
.endc
.end
