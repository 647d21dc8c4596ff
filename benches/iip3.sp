* eldstep two-tone IIP3 at -12 dB, trim code 8
* ---------------------------------------------------------------------------
* iip3.sp  two tones of -15 dBm at 1.00 and 1.03 GHz
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- two tones behind 50 ohm, pads and load ----
* 0.1125 V EMF behind 50 ohm is -15 dBm available per tone
VT1 src mid dc 0 sin(0 0.1125 1.00g)
VT2 mid 0   dc 0 sin(0 0.1125 1.03g)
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
save v(out)
alterparam path=12
alterparam c12=8
reset

* 45 ns start-up, then one 33.33 ns beat period
tran 4p 78.334n 44.9n 4p
wrdata iip3.txt v(out)
.endc
.end
