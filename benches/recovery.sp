* eldstep through-state recovery after a large blocker, AC-coupled ports
* ---------------------------------------------------------------------------
* recovery.sp  DC level of the RF ports after a +10 dBm blocker
* ---------------------------------------------------------------------------
* The ports are AC-coupled as in use (20 pF at each side, parts outside the
* macro). A 1 GHz blocker of +10 dBm available power (2 V EMF peak) runs for
* 100 ns, then the source is quiet and the port levels must fall back to 0 V.

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- state and blocker ----
.param path=0
.param fblock=1g

* ---- AC-coupled 50-ohm ports with pads ----
BS   src 0 v = time < 100n ? 2*sin(2*pi*{fblock}*time) : 0
RS   src srcr 50
CCI  srcr in 20p
CPI  in  0 100f
CPO  out 0 100f
CCO  out outr 20p
RL   outr 0 50

.options method=gear reltol=1e-4
.control
save v(in) v(out)
tran 10p 2.1u 0 0.5n
meas tran in_end  avg v(in)  from=2.05u to=2.1u
meas tran out_end avg v(out) from=2.05u to=2.1u
meas tran in_peak max v(in)  from=100n to=150n
let offset_mv = 1000 * max(abs(in_end), abs(out_end))
let peak_mv = 1000 * in_peak
echo "peak_offset_mv = $&peak_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
