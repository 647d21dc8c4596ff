* eldstep_t settling at 1 GHz with the co-simulated decoder, codes 7 0 7 1 6 3
* ---------------------------------------------------------------------------
* settle.sp  Output envelope of the T variant through five code changes
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep_t.spice

* ---- timing and trim ----
* settle_post.py holds the same first and slot times. Reset is released with
* code 7, the reset path, and the first change follows two clock periods
* after the release has left the synchroniser.
.param trelease=85n tfirst=150.5n tslot=240n tstop=1350.5n
.param trim3=8 trim6=8 trim9=8 trim12=8 trim15=8 trim18=8 trim21=8

.include $ROOT/benches/t/decoder_harness.inc

* ---- code ----
* Every move comes half a nanosecond after a rising clock edge, the worst
* phase, so the decoder waits almost a whole period before its break cycle.
* The code runs 7, 0, 7, 1, 6, 3 in slots of tslot.
VC2 code2 0 pwl(0 {vdd}
+ {tfirst}         {vdd} {tfirst+100p}         0
+ {tfirst+tslot}   0     {tfirst+tslot+100p}   {vdd}
+ {tfirst+2*tslot} {vdd} {tfirst+2*tslot+100p} 0
+ {tfirst+3*tslot} 0     {tfirst+3*tslot+100p} {vdd}
+ {tfirst+4*tslot} {vdd} {tfirst+4*tslot+100p} 0)
VC1 code1 0 pwl(0 {vdd}
+ {tfirst}         {vdd} {tfirst+100p}         0
+ {tfirst+tslot}   0     {tfirst+tslot+100p}   {vdd}
+ {tfirst+2*tslot} {vdd} {tfirst+2*tslot+100p} 0
+ {tfirst+3*tslot} 0     {tfirst+3*tslot+100p} {vdd})
VC0 code0 0 pwl(0 {vdd}
+ {tfirst}         {vdd} {tfirst+100p}         0
+ {tfirst+tslot}   0     {tfirst+tslot+100p}   {vdd}
+ {tfirst+3*tslot} {vdd} {tfirst+3*tslot+100p} 0
+ {tfirst+4*tslot} 0     {tfirst+4*tslot+100p} {vdd})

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
