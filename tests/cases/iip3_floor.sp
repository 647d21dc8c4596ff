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

* ---- state, trim code and tones, as in the iip3 bench ----
.param path=12 c12=8
.param f1=1.00g f2=1.03g pin_dbm=-15

* ---- record of the state ----
.csparam path={path}
.csparam c6={c6}
.csparam c12={c12}
.csparam c18={c18}
.csparam c24={c24}
.csparam f1={f1}
.csparam f2={f2}
.csparam pin_dbm={pin_dbm}

* ---- two tones behind 50 ohm, pads and load ----
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
VT1 src mid dc 0 sin(0 {emf} {f1})
VT2 mid 0   dc 0 sin(0 {emf} {f2})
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
set numdgt=12
print path c6 c12 c18 c24 f1 f2 pin_dbm > iip3_floor_state.txt
unset numdgt
save v(out)

tran 4p 78.334n 44.9n 4p
wrdata iip3_floor.txt v(out)
.endc
.end
