* eldstep_t input 1 dB compression of one state
* ---------------------------------------------------------------------------
* p1db.sp  power sweep of eldstep_t from -10 to +20 dBm, one state and code
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep_t.spice
.include $ROOT/benches/t/static_inputs.inc

* ---- state, trim codes and tone ----
* These are set here and never by alterparam, so that signoff sim --at moves
* them. The post script reads them back from p1db_state.txt.
.param path=12
.param c3=8 c6=8 c9=8 c12=8 c15=8 c18=8 c21=8
.param freq=1g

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
.csparam freq={freq}
.csparam tstop={20n + 2 / freq}

* ---- macro in its state ----
XSTATE in out eldstep_t_state state={path}
+ trim3={c3} trim6={c6} trim9={c9} trim12={c12} trim15={c15} trim18={c18} trim21={c21}

* ---- tone behind 50 ohm, pads and load ----
* EMF for an available power of pin_dbm into 50 ohm. pin_dbm is the sweep
* below, the only parameter that .control moves.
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
print variant_t path c3 c6 c9 c12 c15 c18 c21 freq > p1db_state.txt
unset numdgt
save v(out)

* 20 ns for the series gates to settle, then two periods of the tone
foreach p -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam pin_dbm=$p
  reset
  tran 10p $&tstop 19.9n 10p
  wrdata p1db_{$p}.txt v(out)
end
.endc
.end
