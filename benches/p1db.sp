* eldstep input 1 dB compression of one state
* ---------------------------------------------------------------------------
* p1db.sp  power sweep from -10 to +20 dBm of one state and trim code
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- state, trim code and tone ----
* These are set here and never by alterparam, so that signoff sim --at moves
* them. The post script reads them back from p1db_state.txt.
.param path=12 c12=8
.param freq=1g

* ---- record of the state ----
.csparam path={path}
.csparam c6={c6}
.csparam c12={c12}
.csparam c18={c18}
.csparam c24={c24}
.csparam freq={freq}
.csparam tstop={20n + 2 / freq}

* ---- tone behind 50 ohm, pads and load ----
* EMF for an available power of pin_dbm into 50 ohm
.param pin_dbm=-10
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
VT  src 0   dc 0 sin(0 {emf} {freq})
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

.control
set wr_singlescale
set numdgt=12
print path c6 c12 c18 c24 freq > p1db_state.txt
unset numdgt
save v(out)

* 20 ns for the series gates to settle, then two periods of the tone. At
* 1 GHz, a 30 ns start-up and a 5 ps step move the gain by under 0.01 dB at
* +14 dBm.
foreach p -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam pin_dbm=$p
  reset
  tran 10p $&tstop 19.9n 10p
  wrdata p1db_{$p}.txt v(out)
end
.endc
.end
