* eldstep settling at 1 GHz with the co-simulated decoder, codes 0 4 0 1 3 2
* ---------------------------------------------------------------------------
* settle.sp  Output envelope through five code changes
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice

* ---- timing and trim ----
* settle_post.py holds the same first and slot times.
.param trelease=70n tfirst=230.5n tslot=240n tstop=1430.5n
.param trim6=8 trim12=8 trim18=8 trim24=8

.include $ROOT/benches/decoder_harness.inc

* ---- code ----
* Every move comes half a nanosecond after a rising clock edge, the worst
* phase, so the decoder waits almost a whole period before its break cycle.
* The code runs 0, 4, 0, 1, 3, 2 in slots of tslot, so each bit is one pulse.
VC0  code0 0 pulse(0 {vdd} {tfirst+2*tslot} 100p 100p {2*tslot-100p} {10*tslot})
VC1  code1 0 pulse(0 {vdd} {tfirst+3*tslot} 100p 100p {4*tslot}      {10*tslot})
VC2  code2 0 pulse(0 {vdd} {tfirst}         100p 100p {tslot-100p}   {10*tslot})

* ---- run ----
.options method=gear reltol=1e-4
.tran 20p {tstop} 0 20p
.control
set wr_singlescale
save v(rfout) v(code2) v(code1) v(code0)
run
linearize v(rfout) v(code2) v(code1) v(code0)
wrdata settle.txt v(rfout) v(code2) v(code1) v(code0)
.endc
.end
