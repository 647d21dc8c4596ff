* eldstep quiescent supply current with a static code and the clock running
* ---------------------------------------------------------------------------
* iddq.sp  supply current of the macro and its clocked decoder
* ---------------------------------------------------------------------------
* The current is averaged over a transient, never taken from an operating
* point, because a failed operating point silently falls back to a transient.
* The decoder is the kit's standard cells at transistor level (make decoder).

.include $ROOT/cells/eldstep.spice
.include $ROOT/build/decoder/eldstep_dec.spice

.param path=0 c6=8 c12=8 c18=8 c24=8

* ---- supplies ----
* One supply, split in two sources so that the decoder's share is seen.
VDD  vdd  0 dc {vdd}
VDDD vddd 0 dc {vdd}

* ---- ports at rest ----
RS  in  0 50
CPI in  0 100f
CPO out 0 100f
RL  out 0 50

* ---- clock, 50 MHz, rising edges at 10 ns + k 20 ns ----
* CCLK stands for the clock wire from the decoder's pin to its clock gate:
* 300 um at 0.145 fF/um (the platform's clock wire figure), twice the half
* perimeter of a 71 um square core at the flow's 30 % utilisation. The routed
* decoder has 6.9 fF on that net (make flow), so the load is no smaller.
VCLK clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK clks clk 2k
CCLK clk  0   45f

* ---- reset released at 25 ns, with the clock low ----
VRST rsts 0 pwl(0 0 25n 0 25.1n {vdd})
RRST rsts rstn 2k

* ---- static code of the state, path / 6 ----
VC2 code2s 0 dc {vdd*(path==24)}
VC1 code1s 0 dc {vdd*((path==12)+(path==18))}
VC0 code0s 0 dc {vdd*((path==6)+(path==18))}
RC2 code2s code2 2k
RC1 code1s code1 2k
RC0 code0s code0 2k

* ---- static trim inputs ----
VT6_3  trim6_3s  0 dc {vdd*(floor(c6/8)-2*floor(c6/16))}
VT6_2  trim6_2s  0 dc {vdd*(floor(c6/4)-2*floor(c6/8))}
VT6_1  trim6_1s  0 dc {vdd*(floor(c6/2)-2*floor(c6/4))}
VT6_0  trim6_0s  0 dc {vdd*(floor(c6/1)-2*floor(c6/2))}
VT12_3 trim12_3s 0 dc {vdd*(floor(c12/8)-2*floor(c12/16))}
VT12_2 trim12_2s 0 dc {vdd*(floor(c12/4)-2*floor(c12/8))}
VT12_1 trim12_1s 0 dc {vdd*(floor(c12/2)-2*floor(c12/4))}
VT12_0 trim12_0s 0 dc {vdd*(floor(c12/1)-2*floor(c12/2))}
VT18_3 trim18_3s 0 dc {vdd*(floor(c18/8)-2*floor(c18/16))}
VT18_2 trim18_2s 0 dc {vdd*(floor(c18/4)-2*floor(c18/8))}
VT18_1 trim18_1s 0 dc {vdd*(floor(c18/2)-2*floor(c18/4))}
VT18_0 trim18_0s 0 dc {vdd*(floor(c18/1)-2*floor(c18/2))}
VT24_3 trim24_3s 0 dc {vdd*(floor(c24/8)-2*floor(c24/16))}
VT24_2 trim24_2s 0 dc {vdd*(floor(c24/4)-2*floor(c24/8))}
VT24_1 trim24_1s 0 dc {vdd*(floor(c24/2)-2*floor(c24/4))}
VT24_0 trim24_0s 0 dc {vdd*(floor(c24/1)-2*floor(c24/2))}
RT6_3  trim6_3s  trim6_3  2k
RT6_2  trim6_2s  trim6_2  2k
RT6_1  trim6_1s  trim6_1  2k
RT6_0  trim6_0s  trim6_0  2k
RT12_3 trim12_3s trim12_3 2k
RT12_2 trim12_2s trim12_2 2k
RT12_1 trim12_1s trim12_1 2k
RT12_0 trim12_0s trim12_0 2k
RT18_3 trim18_3s trim18_3 2k
RT18_2 trim18_2s trim18_2 2k
RT18_1 trim18_1s trim18_1 2k
RT18_0 trim18_0s trim18_0 2k
RT24_3 trim24_3s trim24_3 2k
RT24_2 trim24_2s trim24_2 2k
RT24_1 trim24_1s trim24_1 2k
RT24_0 trim24_0s trim24_0 2k

* ---- decoder, its outputs on the gate buffers' inputs ----
XDEC clk rstn code2 code1 code0
+ trim6_3 trim6_2 trim6_1 trim6_0 trim12_3 trim12_2 trim12_1 trim12_0
+ trim18_3 trim18_2 trim18_1 trim18_0 trim24_3 trim24_2 trim24_1 trim24_0
+ en24 en18 en12 en6 en0 sh24 sh18 sh12 sh6
+ tg6_3 tg6_2 tg6_1 tg6_0 tg12_3 tg12_2 tg12_1 tg12_0
+ tg18_3 tg18_2 tg18_1 tg18_0 tg24_3 tg24_2 tg24_1 tg24_0
+ vddd 0 eldstep_dec

* ---- macro ----
XDUT in out vdd 0 0 0 en0 en6 en12 en18 en24 sh6 sh12 sh18 sh24
+ tg6_0 tg6_1 tg6_2 tg6_3 tg12_0 tg12_1 tg12_2 tg12_3
+ tg18_0 tg18_1 tg18_2 tg18_3 tg24_0 tg24_1 tg24_2 tg24_3 eldstep

* ---- every state, measured over five clock periods from 150 ns ----
* The decoder leaves reset at the edges of 30 and 50 ns and reaches its
* state at 90 ns. The series gates then settle for ten time constants.
* A state that is not reached prints no idd_ua, which fails the row.
.options method=gear
.control
save i(VDD) i(VDDD) v(vdd) v(en0) v(en6) v(en12) v(en18) v(en24) v(sh6) v(sh12) v(sh18) v(sh24)
let worst = 0
let worst_decoder = 0
let worst_macro = 0
let missed = 0
foreach p 0 6 12 18 24
  alterparam path=$p
  reset
  tran 0.5n 250n
  meas tran i_macro avg i(VDD) from=150n to=250n
  meas tran i_decoder avg i(VDDD) from=150n to=250n
  let macro_ua = -i_macro * 1e6
  let decoder_ua = -i_decoder * 1e6
  let idd_ua = macro_ua + decoder_ua
  echo "idd_{$p}_ua = $&idd_ua"
  echo "idd_decoder_{$p}_ua = $&decoder_ua"

  * state check, exactly the enables of the state high at the end
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let series_high = (v(en0)[last] gt half) + (v(en6)[last] gt half) + (v(en12)[last] gt half)
  let series_high = series_high + (v(en18)[last] gt half) + (v(en24)[last] gt half)
  let shunt_high = (v(sh6)[last] gt half) + (v(sh12)[last] gt half)
  let shunt_high = shunt_high + (v(sh18)[last] gt half) + (v(sh24)[last] gt half)
  let own_series = v(en{$p})[last] gt half
  if $p = 0
    let own_shunt = 1
    let shunts_expected = 0
  else
    let own_shunt = v(sh{$p})[last] gt half
    let shunts_expected = 1
  end
  if (series_high ne 1) or (own_series ne 1) or (shunt_high ne shunts_expected) or (own_shunt ne 1)
    echo "iddq_decoder: state $p not reached"
    echo "iddq_decoder: $&series_high series and $&shunt_high shunt enables high"
    let missed = missed + 1
  end

  if idd_ua > worst
    let worst = idd_ua
  end
  if decoder_ua > worst_decoder
    let worst_decoder = decoder_ua
  end
  if macro_ua > worst_macro
    let worst_macro = macro_ua
  end
end
if missed = 0
  echo "idd_ua = $&worst"
  echo "idd_decoder_ua = $&worst_decoder"
  echo "idd_macro_ua = $&worst_macro"
end
.endc
.end
