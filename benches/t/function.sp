* eldstep_t function at 1 GHz with the co-simulated decoder, reset then codes 0 to 7
* ---------------------------------------------------------------------------
* function.sp  Step of every state of the T variant at trim code 8
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep_t.spice

* ---- timing and trim ----
* function_post.py holds the same release, first and slot times.
.param trelease=85n tfirst=232n tslot=100n tstop=932n
.param trim3=8 trim6=8 trim9=8 trim12=8 trim15=8 trim18=8 trim21=8

.include $ROOT/benches/t/decoder_harness.inc

* ---- code ----
* The code moves 2 ns after a clock edge and counts 1 to 7 in slots of
* tslot, so each bit is a plain pulse train. It is 0 while reset is held.
VC0  code0 0 pulse(0 {vdd} {tfirst}         100p 100p {tslot-100p}   {2*tslot})
VC1  code1 0 pulse(0 {vdd} {tfirst+tslot}   100p 100p {2*tslot-100p} {4*tslot})
VC2  code2 0 pulse(0 {vdd} {tfirst+3*tslot} 100p 100p {4*tslot-100p} {8*tslot})

* ---- run ----
.options method=gear reltol=1e-4
.tran 20p {tstop} 0 20p
.control
save v(rfout)
run
linearize v(rfout)
wrdata function.txt v(rfout)
.endc
.end
