# Port DC level after a blocker in the through state

## Failure

With 20 pF coupling capacitors at RFIN and RFOUT, a 100 ns blocker of +10 dBm
at 1 GHz in the through state left both ports at +343 mV when it ended and at
+306 mV 2 us later (recovery bench, tt, schematic, without the bleed). The
through switches lose that much of their 1.2 V gate drive until the ports
discharge.

## Cause

In the through state no resistor ties the ports to VSS. The negative peaks
forward-bias the drain junctions of the selector switches, which charges the
coupling capacitors, and only junction leakage discharges them. The DC-coupled
ports of the other benches hide this.

## Fix

An rhigh bleed of about 10 kohm from each port to VSS (cells/eldstep.spice),
which costs 0.02 dB of loss. The same run now leaves 0.12 mV at tt and 0.76 mV
at slow_cold (CI run of commit a6f3a85), held by the project's row
recovery_through (at most 10 mV).
