* eldstep_t S-parameters in every state at trim codes 0, 8 and 15
* ---------------------------------------------------------------------------
* sparam.sp  S11 and S21 of eldstep_t from 0.1 to 3 GHz
* ---------------------------------------------------------------------------

.include $ROOT/cells/eldstep_t.spice
.include $ROOT/benches/t/static_inputs.inc

* ---- 50-ohm ports with pads around one copy of the macro ----
.subckt eldstep_t_ports in out state=0 code=8
VS  src 0   dc 0 ac 2
RS  src in  50
CPI in  0   100f
CPO out 0   100f
RL  out 0   50
XSTATE in out eldstep_t_state state={state}
+ trim3={code} trim6={code} trim9={code} trim12={code} trim15={code} trim18={code} trim21={code}
.ends eldstep_t_ports

* ---- one copy for each state and code ----
* Every state has its own copy of the macro in one AC run, so that no state
* or code is set in .control.
XP0_8    in0_8    out0_8    eldstep_t_ports state=0 code=8
XP3_0    in3_0    out3_0    eldstep_t_ports state=3 code=0
XP3_8    in3_8    out3_8    eldstep_t_ports state=3 code=8
XP3_15   in3_15   out3_15   eldstep_t_ports state=3 code=15
XP6_0    in6_0    out6_0    eldstep_t_ports state=6 code=0
XP6_8    in6_8    out6_8    eldstep_t_ports state=6 code=8
XP6_15   in6_15   out6_15   eldstep_t_ports state=6 code=15
XP9_0    in9_0    out9_0    eldstep_t_ports state=9 code=0
XP9_8    in9_8    out9_8    eldstep_t_ports state=9 code=8
XP9_15   in9_15   out9_15   eldstep_t_ports state=9 code=15
XP12_0   in12_0   out12_0   eldstep_t_ports state=12 code=0
XP12_8   in12_8   out12_8   eldstep_t_ports state=12 code=8
XP12_15  in12_15  out12_15  eldstep_t_ports state=12 code=15
XP15_0   in15_0   out15_0   eldstep_t_ports state=15 code=0
XP15_8   in15_8   out15_8   eldstep_t_ports state=15 code=8
XP15_15  in15_15  out15_15  eldstep_t_ports state=15 code=15
XP18_0   in18_0   out18_0   eldstep_t_ports state=18 code=0
XP18_8   in18_8   out18_8   eldstep_t_ports state=18 code=8
XP18_15  in18_15  out18_15  eldstep_t_ports state=18 code=15
XP21_0   in21_0   out21_0   eldstep_t_ports state=21 code=0
XP21_8   in21_8   out21_8   eldstep_t_ports state=21 code=8
XP21_15  in21_15  out21_15  eldstep_t_ports state=21 code=15

.control
set wr_singlescale
ac lin 59 0.1e9 3.0e9
wrdata sp_0_8.txt real(v(in0_8)) imag(v(in0_8)) real(v(out0_8)) imag(v(out0_8))
wrdata sp_3_0.txt real(v(in3_0)) imag(v(in3_0)) real(v(out3_0)) imag(v(out3_0))
wrdata sp_3_8.txt real(v(in3_8)) imag(v(in3_8)) real(v(out3_8)) imag(v(out3_8))
wrdata sp_3_15.txt real(v(in3_15)) imag(v(in3_15)) real(v(out3_15)) imag(v(out3_15))
wrdata sp_6_0.txt real(v(in6_0)) imag(v(in6_0)) real(v(out6_0)) imag(v(out6_0))
wrdata sp_6_8.txt real(v(in6_8)) imag(v(in6_8)) real(v(out6_8)) imag(v(out6_8))
wrdata sp_6_15.txt real(v(in6_15)) imag(v(in6_15)) real(v(out6_15)) imag(v(out6_15))
wrdata sp_9_0.txt real(v(in9_0)) imag(v(in9_0)) real(v(out9_0)) imag(v(out9_0))
wrdata sp_9_8.txt real(v(in9_8)) imag(v(in9_8)) real(v(out9_8)) imag(v(out9_8))
wrdata sp_9_15.txt real(v(in9_15)) imag(v(in9_15)) real(v(out9_15)) imag(v(out9_15))
wrdata sp_12_0.txt real(v(in12_0)) imag(v(in12_0)) real(v(out12_0)) imag(v(out12_0))
wrdata sp_12_8.txt real(v(in12_8)) imag(v(in12_8)) real(v(out12_8)) imag(v(out12_8))
wrdata sp_12_15.txt real(v(in12_15)) imag(v(in12_15)) real(v(out12_15)) imag(v(out12_15))
wrdata sp_15_0.txt real(v(in15_0)) imag(v(in15_0)) real(v(out15_0)) imag(v(out15_0))
wrdata sp_15_8.txt real(v(in15_8)) imag(v(in15_8)) real(v(out15_8)) imag(v(out15_8))
wrdata sp_15_15.txt real(v(in15_15)) imag(v(in15_15)) real(v(out15_15)) imag(v(out15_15))
wrdata sp_18_0.txt real(v(in18_0)) imag(v(in18_0)) real(v(out18_0)) imag(v(out18_0))
wrdata sp_18_8.txt real(v(in18_8)) imag(v(in18_8)) real(v(out18_8)) imag(v(out18_8))
wrdata sp_18_15.txt real(v(in18_15)) imag(v(in18_15)) real(v(out18_15)) imag(v(out18_15))
wrdata sp_21_0.txt real(v(in21_0)) imag(v(in21_0)) real(v(out21_0)) imag(v(out21_0))
wrdata sp_21_8.txt real(v(in21_8)) imag(v(in21_8)) real(v(out21_8)) imag(v(out21_8))
wrdata sp_21_15.txt real(v(in21_15)) imag(v(in21_15)) real(v(out21_15)) imag(v(out21_15))
.endc
.end
