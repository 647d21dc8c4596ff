* att_core branch alone, two-tone IIP3 of one state
* ---------------------------------------------------------------------------
* core_iip3.sp  IIP3 of one of the drawn core's branches
* ---------------------------------------------------------------------------

* ---- state, trim code and tones ----
* These are set here and never by alterparam, so that signoff sim --at moves
* them. The core holds the four attenuating branches only, so path is 6, 12,
* 18 or 24. The post script reads them back from iip3_state.txt.
.param path=12 c6=8 c12=8 c18=8 c24=8
.param f1=1.00g f2=1.03g pin_dbm=-15

* ---- record of the state ----
.csparam path={path}
.csparam c6={c6}
.csparam c12={c12}
.csparam c18={c18}
.csparam c24={c24}
.csparam f1={f1}
.csparam f2={f2}
.csparam pin_dbm={pin_dbm}

* ---- two tones behind 50 ohm, pads and load ----
* EMF for an available power of pin_dbm per tone into 50 ohm
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
VT1 src mid dc 0 sin(0 {emf} {f1})
VT2 mid 0   dc 0 sin(0 {emf} {f2})
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

* ---- gate drive of the chosen branch ----
* Each gate is fed from a DC level behind 400 ohm, the output resistance
* of a gate_drv buffer. The series gate then reaches M1 through the core's
* own rhigh. Trim bit i of a branch is on while the branch is on.
VOFF    off    0     dc  0
VON6    on6    0     dc  {vdd*(path==6)}
VON12   on12   0     dc  {vdd*(path==12)}
VON18   on18   0     dc  {vdd*(path==18)}
VON24   on24   0     dc  {vdd*(path==24)}
RG6     on6    g6    400
RS6     on6    s6    400
RG12    on12   g12   400
RS12    on12   s12   400
RG18    on18   g18   400
RS18    on18   s18   400
RG24    on24   g24   400
RS24    on24   s24   400
VTB6_0  tb6_0  0     dc  {vdd*(path==6)*(floor(c6/1)-2*floor(c6/2))}
VTB6_1  tb6_1  0     dc  {vdd*(path==6)*(floor(c6/2)-2*floor(c6/4))}
VTB6_2  tb6_2  0     dc  {vdd*(path==6)*(floor(c6/4)-2*floor(c6/8))}
VTB6_3  tb6_3  0     dc  {vdd*(path==6)*(floor(c6/8)-2*floor(c6/16))}
VTB12_0 tb12_0 0     dc  {vdd*(path==12)*(floor(c12/1)-2*floor(c12/2))}
VTB12_1 tb12_1 0     dc  {vdd*(path==12)*(floor(c12/2)-2*floor(c12/4))}
VTB12_2 tb12_2 0     dc  {vdd*(path==12)*(floor(c12/4)-2*floor(c12/8))}
VTB12_3 tb12_3 0     dc  {vdd*(path==12)*(floor(c12/8)-2*floor(c12/16))}
VTB18_0 tb18_0 0     dc  {vdd*(path==18)*(floor(c18/1)-2*floor(c18/2))}
VTB18_1 tb18_1 0     dc  {vdd*(path==18)*(floor(c18/2)-2*floor(c18/4))}
VTB18_2 tb18_2 0     dc  {vdd*(path==18)*(floor(c18/4)-2*floor(c18/8))}
VTB18_3 tb18_3 0     dc  {vdd*(path==18)*(floor(c18/8)-2*floor(c18/16))}
VTB24_0 tb24_0 0     dc  {vdd*(path==24)*(floor(c24/1)-2*floor(c24/2))}
VTB24_1 tb24_1 0     dc  {vdd*(path==24)*(floor(c24/2)-2*floor(c24/4))}
VTB24_2 tb24_2 0     dc  {vdd*(path==24)*(floor(c24/4)-2*floor(c24/8))}
VTB24_3 tb24_3 0     dc  {vdd*(path==24)*(floor(c24/8)-2*floor(c24/16))}
RT6_0   tb6_0  t6_0  400
RT6_1   tb6_1  t6_1  400
RT6_2   tb6_2  t6_2  400
RT6_3   tb6_3  t6_3  400
RT12_0  tb12_0 t12_0 400
RT12_1  tb12_1 t12_1 400
RT12_2  tb12_2 t12_2 400
RT12_3  tb12_3 t12_3 400
RT18_0  tb18_0 t18_0 400
RT18_1  tb18_1 t18_1 400
RT18_2  tb18_2 t18_2 400
RT18_3  tb18_3 t18_3 400
RT24_0  tb24_0 t24_0 400
RT24_1  tb24_1 t24_1 400
RT24_2  tb24_2 t24_2 400
RT24_3  tb24_3 t24_3 400

* ---- core ----
XCORE i6 o6 i12 o12 i18 o18 i24 o24 g6 g12 g18 g24 s6 s12 s18 s24
+ t6_0 t6_1 t6_2 t6_3 t12_0 t12_1 t12_2 t12_3
+ t18_0 t18_1 t18_2 t18_3 t24_0 t24_1 t24_2 t24_3 0 0 0 att_core

* ---- ports to the branches ----
* The chosen branch is joined to the ports by 1 milliohm. Every other
* branch sits behind the selectors' own switches and gate resistors
* (cells/selector_in.spice at the input, cells/selector_out.spice at the
* output), off with their gates at VSS through rhigh, as the macro leaves them. The chosen branch's own switch pair is cut loose by
* 1 Gohm, so that it adds neither a channel nor a junction to the ports.
RJI6  in   i6   {1m + 1g*(path!=6)}
RJO6  out  o6   {1m + 1g*(path!=6)}
RAI6  in   ai6  {1m + 1g*(path==6)}
RBI6  bi6  i6   {1m + 1g*(path==6)}
RAO6  out  ao6  {1m + 1g*(path==6)}
RBO6  bo6  o6   {1m + 1g*(path==6)}
XMI6  ai6  gi6  bi6  0 sg13_lv_nmos w=82.5u l=0.13u ng=33
XRI6  off  gi6  0    rhigh w=0.5u l=13.14u b=0
XMO6  ao6  go6  bo6  0 sg13_lv_nmos w=133.11u l=0.13u ng=54
XRO6  off  go6  0    rhigh w=0.5u l=8.10u b=0
RJI12 in   i12  {1m + 1g*(path!=12)}
RJO12 out  o12  {1m + 1g*(path!=12)}
RAI12 in   ai12 {1m + 1g*(path==12)}
RBI12 bi12 i12  {1m + 1g*(path==12)}
RAO12 out  ao12 {1m + 1g*(path==12)}
RBO12 bo12 o12  {1m + 1g*(path==12)}
XMI12 ai12 gi12 bi12 0 sg13_lv_nmos w=148.2u l=0.13u ng=60
XRI12 off  gi12 0    rhigh w=0.5u l=7.27u b=0
XMO12 ao12 go12 bo12 0 sg13_lv_nmos w=62.79u l=0.13u ng=26
XRO12 off  go12 0    rhigh w=0.5u l=17.29u b=0
RJI18 in   i18  {1m + 1g*(path!=18)}
RJO18 out  o18  {1m + 1g*(path!=18)}
RAI18 in   ai18 {1m + 1g*(path==18)}
RBI18 bi18 i18  {1m + 1g*(path==18)}
RAO18 out  ao18 {1m + 1g*(path==18)}
RBO18 bo18 o18  {1m + 1g*(path==18)}
XMI18 ai18 gi18 bi18 0 sg13_lv_nmos w=65.745u l=0.13u ng=27
XRI18 off  gi18 0    rhigh w=0.5u l=16.51u b=0
XMO18 ao18 go18 bo18 0 sg13_lv_nmos w=106.21u l=0.13u ng=43
XRO18 off  go18 0    rhigh w=0.5u l=10.18u b=0
RJI24 in   i24  {1m + 1g*(path!=24)}
RJO24 out  o24  {1m + 1g*(path!=24)}
RAI24 in   ai24 {1m + 1g*(path==24)}
RBI24 bi24 i24  {1m + 1g*(path==24)}
RAO24 out  ao24 {1m + 1g*(path==24)}
RBO24 bo24 o24  {1m + 1g*(path==24)}
XMI24 ai24 gi24 bi24 0 sg13_lv_nmos w=61.875u l=0.13u ng=25
XRI24 off  gi24 0    rhigh w=0.5u l=17.55u b=0
XMO24 ao24 go24 bo24 0 sg13_lv_nmos w=100u l=0.13u ng=40
XRO24 off  go24 0    rhigh w=0.5u l=10.82u b=0

* ---- accuracy, as the macro's two-tone bench ----
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set numdgt=12
print path c6 c12 c18 c24 f1 f2 pin_dbm > iip3_state.txt
unset numdgt
save v(out)

* 45 ns start-up, then one beat period of tones 30 MHz apart
tran 4p 78.334n 44.9n 4p
wrdata iip3.txt v(out)
.endc
.end
