* eldstep_t two-tone IIP3 of one state
* ---------------------------------------------------------------------------
* iip3.sp  two-tone IIP3 of eldstep_t in one state and trim code
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep_t.spice
.include $ROOT/benches/t/static_inputs.inc

* ---- state, trim codes and tones ----
* These are set here and never by alterparam, so that signoff sim --at moves
* them. The post script reads them back from iip3_state.txt.
.param path=12
.param c3=8 c6=8 c9=8 c12=8 c15=8 c18=8 c21=8
.param f1=1.00g f2=1.03g pin_dbm=-15

* ---- record of the state ----
.csparam variant_t=1
.csparam path={path}
.csparam c3={c3}
.csparam c6={c6}
.csparam c9={c9}
.csparam c12={c12}
.csparam c15={c15}
.csparam c18={c18}
.csparam c21={c21}
.csparam f1={f1}
.csparam f2={f2}
.csparam pin_dbm={pin_dbm}

* ---- macro in its state ----
XSTATE in out eldstep_t_state state={path}
+ trim3={c3} trim6={c6} trim9={c9} trim12={c12} trim15={c15} trim18={c18} trim21={c21}

* ---- two tones behind 50 ohm, pads and load ----
* EMF for an available power of pin_dbm per tone into 50 ohm
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
VT1 src mid dc 0 sin(0 {emf} {f1})
VT2 mid 0   dc 0 sin(0 {emf} {f2})
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

* ---- accuracy ----
* As in the Pi macro's two-tone bench: vntol well below the IM3 at the load,
* and the step held at tmax, so that the time grid cannot mix the tones.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set numdgt=12
print variant_t path c3 c6 c9 c12 c15 c18 c21 f1 f2 pin_dbm > iip3_state.txt
unset numdgt
save v(out)

* 45 ns start-up, then one beat period of tones 30 MHz apart
tran 4p 78.334n 44.9n 4p
wrdata iip3.txt v(out)
.endc
.end
