* eldstep IIP3 bench with linear switches, for the numerical IM3 floor
* ---------------------------------------------------------------------------
* iip3_floor.sp  iip3 bench with every MOSFET a linear resistor
* ---------------------------------------------------------------------------
* Run from an empty folder two levels below the project root, e.g.
* build/iip3_floor, because wrdata and the includes use relative paths.

* ---- kit passives, linear switches, cells ----
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../../tests/cases/linear_switch.inc
.include ../../cells/selector_in.spice
.include ../../cells/selector_out.spice
.include ../../cells/att_core.spice
.include ../../cells/gate_drv.spice
.include ../../cells/eldstep.spice
.include ../../benches/static_inputs.inc

* ---- two tones behind 50 ohm, pads and load ----
VT1 src mid dc 0 sin(0 0.1125 1.00g)
VT2 mid 0   dc 0 sin(0 0.1125 1.03g)
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

* ---- accuracy, as in the iip3 bench ----
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set wr_singlescale
save v(out)
alterparam path=12
alterparam c12=8
reset

tran 4p 78.334n 44.9n 4p
wrdata iip3_floor.txt v(out)
.endc
.end
