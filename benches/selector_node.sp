* eldstep input selector common node, two tones of -15 dBm at 1.00 and 1.03 GHz
* ---------------------------------------------------------------------------
* selector_node.sp  IIP3 of the input selector's common node alone
* ---------------------------------------------------------------------------

.include $ROOT/cells/selector_in.spice
.include $ROOT/cells/selector_out.spice
.include $ROOT/cells/att_core.spice

* ---- the node and what hangs on it ----
* The -12 dB path's switch is on into 50 ohm, which stands for the matched
* branch, and the branch itself is cut off at I12. Every other path keeps
* its off switch, its wire and its off branch behind it, as in the macro, and
* the output selector keeps the through wire's far end on RFOUT.
.subckt selector_node RFIN P12 ON OFF VSS
XSELI RFIN  P0 P6 P12 P18 P24 OFF OFF ON OFF OFF VSS selector_in
XSELO RFOUT P0 Q6 Q12 Q18 Q24 OFF OFF OFF OFF OFF VSS selector_out
XCORE P6 Q6 I12 Q12 P18 Q18 P24 Q24 OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VSS VSS VSS att_core

* wire loads of the top level
Cest_p0  P0  VSS 30.9f
Cest_p6  P6  VSS 12.1f
Cest_p12 P12 VSS 5.1f
Cest_p18 P18 VSS 4.3f
Cest_p24 P24 VSS 12.1f
Cest_q6  Q6  VSS 12.1f
Cest_q12 Q12 VSS 10.5f
Cest_q18 Q18 VSS 10.2f
Cest_q24 Q24 VSS 17.7f

* RFOUT port
Rout     RFOUT VSS 50
Cout     RFOUT VSS 100f
.ends selector_node

XNODE in out on off 0 selector_node
VON  on  0 dc {vdd}
VOFF off 0 dc 0

* ---- two tones behind 50 ohm, pads and load ----
* 0.1125 V EMF behind 50 ohm is -15 dBm available per tone
VT1 src mid dc 0 sin(0 0.1125 1.00g)
VT2 mid 0   dc 0 sin(0 0.1125 1.03g)
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

* ---- accuracy, as in the iip3 bench ----
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
save v(out)

* 45 ns start-up, then one 33.33 ns beat period
tran 4p 78.334n 44.9n 4p
wrdata node.txt v(out)
.endc
.end
