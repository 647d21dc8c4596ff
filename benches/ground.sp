* eldstep -24 dB step with a package ground model beside ideal grounds
* ---------------------------------------------------------------------------
* ground.sp  -24 dB step through package ground inductance
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep.spice
.include $ROOT/benches/static_inputs.inc

* ---- package ground model ----
* Set here and never by alterparam, so that signoff sim --at moves them.
* lpin sets every pin, and lvss or lreturn (VSSI and VSSO) one kind alone.
.param lcommon=50p
.param lpin=0.5n
.param lvss={lpin}
.param lreturn={lpin}

.csparam lcommon={lcommon}
.csparam lpin={lpin}
.csparam lvss={lvss}
.csparam lreturn={lreturn}

* ---- reference, ideal grounds ----
* XDUT of the include, on the bench's ground
VS  src 0   dc 0 ac 2
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50

* ---- macro on the package ----
* Ports, pads, the supply source and the buffer inputs stay on the bench's
* ground, so only the three ground pins see the package.
VSP src_pkg 0       dc 0 ac 2
RSP src_pkg in_pkg  50
CPP in_pkg  0       100f
COP out_pkg 0       100f
RLP out_pkg 0       50

LVSS  vss_pkg  common {lvss}
LVSSI vssi_pkg common {lreturn}
LVSSO vsso_pkg common {lreturn}
LCOM  common   0      {lcommon}

XPKG in_pkg out_pkg vdd vss_pkg vssi_pkg vsso_pkg
+ en0_pkg en6_pkg en12_pkg en18_pkg en24_pkg sh6_pkg sh12_pkg sh18_pkg sh24_pkg
+ tg6_0_pkg tg6_1_pkg tg6_2_pkg tg6_3_pkg tg12_0_pkg tg12_1_pkg tg12_2_pkg tg12_3_pkg
+ tg18_0_pkg tg18_1_pkg tg18_2_pkg tg18_3_pkg tg24_0_pkg tg24_1_pkg tg24_2_pkg tg24_3_pkg
+ eldstep

* ---- buffer inputs of the package macro ----
* Own 2 kohm from the levels of the include
RPEN0    en0s    en0_pkg    2k
RPEN6    en6s    en6_pkg    2k
RPEN12   en12s   en12_pkg   2k
RPEN18   en18s   en18_pkg   2k
RPEN24   en24s   en24_pkg   2k
RPSH6    en6s    sh6_pkg    2k
RPSH12   en12s   sh12_pkg   2k
RPSH18   en18s   sh18_pkg   2k
RPSH24   en24s   sh24_pkg   2k
RPTG6_0  tg6_0s  tg6_0_pkg  2k
RPTG6_1  tg6_1s  tg6_1_pkg  2k
RPTG6_2  tg6_2s  tg6_2_pkg  2k
RPTG6_3  tg6_3s  tg6_3_pkg  2k
RPTG12_0 tg12_0s tg12_0_pkg 2k
RPTG12_1 tg12_1s tg12_1_pkg 2k
RPTG12_2 tg12_2s tg12_2_pkg 2k
RPTG12_3 tg12_3s tg12_3_pkg 2k
RPTG18_0 tg18_0s tg18_0_pkg 2k
RPTG18_1 tg18_1s tg18_1_pkg 2k
RPTG18_2 tg18_2s tg18_2_pkg 2k
RPTG18_3 tg18_3s tg18_3_pkg 2k
RPTG24_0 tg24_0s tg24_0_pkg 2k
RPTG24_1 tg24_1s tg24_1_pkg 2k
RPTG24_2 tg24_2s tg24_2_pkg 2k
RPTG24_3 tg24_3s tg24_3_pkg 2k

.control
set wr_singlescale
set numdgt=12
print lcommon lpin lvss lreturn > ground_package.txt
unset numdgt
save v(out) v(out_pkg)

* through, then -24 dB at trim code 8
foreach p 0 24
  alterparam path=$p
  reset
  ac lin 4 1.0e9 2.5e9
  wrdata ground_{$p}.txt real(v(out)) imag(v(out)) real(v(out_pkg)) imag(v(out_pkg))
end
.endc
.end
