* eldstep quiescent supply current with a static code
* ---------------------------------------------------------------------------
* iddq.sp  supply current of the macro in every state
* ---------------------------------------------------------------------------
* The current is averaged over a transient, never taken from an operating
* point, because a failed operating point silently falls back to a transient.

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- ports at rest ----
RS  in  0 50
CPI in  0 100f
CPO out 0 100f
RL  out 0 50

.options method=gear
.control
save i(VDD) i(VEN0) i(VEN6) i(VEN12) i(VEN18) i(VEN24)
let worst = 0
foreach p 0 6 12 18 24
  alterparam path=$p
  reset
  tran 0.1n 60n
  meas tran idd_avg avg i(VDD) from=20n to=60n
  let idd_ua = -idd_avg * 1e6
  echo "idd_{$p}_ua = $&idd_ua"
  if idd_ua > worst
    let worst = idd_ua
  end
end
echo "idd_ua = $&worst"
.endc
.end
