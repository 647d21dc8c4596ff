* eldstep input 1 dB compression at -12 dB, trim code 8
* ---------------------------------------------------------------------------
* p1db.sp  1 GHz power sweep from -10 to +20 dBm
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- tone behind 50 ohm, pads and load ----
* EMF for an available power of pin_dbm into 50 ohm
.param pin_dbm=-10
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
VT  src 0   dc 0 sin(0 {emf} 1g)
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

.control
set wr_singlescale
save v(out)
alterparam path=12
alterparam c12=8

* 20 ns for the series gates to settle, then two periods. A 30 ns start-up
* and a 5 ps step move the gain by under 0.01 dB at +14 dBm.
foreach p -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam pin_dbm=$p
  reset
  tran 10p 22n 19.9n 10p
  wrdata p1db_{$p}.txt v(out)
end
.endc
.end
