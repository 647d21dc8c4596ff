* eldstep two-tone IIP3 of one state
* ---------------------------------------------------------------------------
* iip3.sp  two-tone IIP3 of one state and trim code
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- state, trim code and tones ----
* These are set here and never by alterparam, so that signoff sim --at moves
* them. The post script reads them back from iip3_state.txt.
.param path=12 c12=8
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

* ---- accuracy ----
* The IM3 at the load is near 0.2 uV, so vntol sits well below it. The
* step is held at tmax, so the time grid does not follow the signal and
* cannot mix it. Halving the step or the tolerances moves IIP3 by 0.01 dB
* or less, and a 30 ns start-up reads 0.1 dB low.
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
