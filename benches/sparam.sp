* eldstep S-parameters in every state at trim codes 0, 8 and 15
* ---------------------------------------------------------------------------
* sparam.sp  S11 and S21 from 0.1 to 3 GHz
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- 50-ohm ports with pads ----
VS  src 0 dc 0 ac 2
RS  src in  50
CPI in  0 100f
CPO out 0 100f
RL  out 0 50

.control
set wr_singlescale

* through
alterparam path=0
reset
ac lin 59 0.1e9 3.0e9
wrdata sp_0_8.txt real(v(in)) imag(v(in)) real(v(out)) imag(v(out))

* branches at both ends and the middle of the trim range
foreach p 6 12 18 24
  foreach c 0 8 15
    alterparam path=$p
    alterparam c6=$c
    alterparam c12=$c
    alterparam c18=$c
    alterparam c24=$c
    reset
    ac lin 59 0.1e9 3.0e9
    wrdata sp_{$p}_{$c}.txt real(v(in)) imag(v(in)) real(v(out)) imag(v(out))
  end
end
.endc
.end
