* eldstep_t quiescent supply current with a static code and the clock running
* ---------------------------------------------------------------------------
* iddq.sp  supply current of the T macro and its clocked decoder
* ---------------------------------------------------------------------------
* The current is averaged over a transient, never taken from an operating
* point, because a failed operating point silently falls back to a transient.
* The decoder is the kit's standard cells at transistor level.

.include $ROOT/cells/eldstep_t.spice
.include $ROOT/build/decoder/eldstep_t_dec.spice

.param path=0 c3=8 c6=8 c9=8 c12=8 c15=8 c18=8 c21=8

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
* CCLK stands for the clock wire from the decoder's pin to its clock gate,
* the Pi decoder's estimate of 300 um at 0.145 fF/um. The routed T decoder
* has 5.3 fF on that net (flow bench), so the load is no smaller.
VCLK clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK clks clk 2k
CCLK clk  0   45f

* ---- reset released at 25 ns, with the clock low ----
VRST rsts 0 pwl(0 0 25n 0 25.1n {vdd})
RRST rsts rstn 2k

* ---- static code of the state, path / 3 ----
VC2 code2s 0 dc {vdd*floor(path/12)}
VC1 code1s 0 dc {vdd*(floor(path/6)-2*floor(path/12))}
VC0 code0s 0 dc {vdd*(floor(path/3)-2*floor(path/6))}
RC2 code2s code2 2k
RC1 code1s code1 2k
RC0 code0s code0 2k

* ---- static trim inputs ----
VT3_3   trim3_3s   0 dc {vdd*(floor(c3/8)-2*floor(c3/16))}
VT3_2   trim3_2s   0 dc {vdd*(floor(c3/4)-2*floor(c3/8))}
VT3_1   trim3_1s   0 dc {vdd*(floor(c3/2)-2*floor(c3/4))}
VT3_0   trim3_0s   0 dc {vdd*(floor(c3/1)-2*floor(c3/2))}
VT6_3   trim6_3s   0 dc {vdd*(floor(c6/8)-2*floor(c6/16))}
VT6_2   trim6_2s   0 dc {vdd*(floor(c6/4)-2*floor(c6/8))}
VT6_1   trim6_1s   0 dc {vdd*(floor(c6/2)-2*floor(c6/4))}
VT6_0   trim6_0s   0 dc {vdd*(floor(c6/1)-2*floor(c6/2))}
VT9_3   trim9_3s   0 dc {vdd*(floor(c9/8)-2*floor(c9/16))}
VT9_2   trim9_2s   0 dc {vdd*(floor(c9/4)-2*floor(c9/8))}
VT9_1   trim9_1s   0 dc {vdd*(floor(c9/2)-2*floor(c9/4))}
VT9_0   trim9_0s   0 dc {vdd*(floor(c9/1)-2*floor(c9/2))}
VT12_3  trim12_3s  0 dc {vdd*(floor(c12/8)-2*floor(c12/16))}
VT12_2  trim12_2s  0 dc {vdd*(floor(c12/4)-2*floor(c12/8))}
VT12_1  trim12_1s  0 dc {vdd*(floor(c12/2)-2*floor(c12/4))}
VT12_0  trim12_0s  0 dc {vdd*(floor(c12/1)-2*floor(c12/2))}
VT15_3  trim15_3s  0 dc {vdd*(floor(c15/8)-2*floor(c15/16))}
VT15_2  trim15_2s  0 dc {vdd*(floor(c15/4)-2*floor(c15/8))}
VT15_1  trim15_1s  0 dc {vdd*(floor(c15/2)-2*floor(c15/4))}
VT15_0  trim15_0s  0 dc {vdd*(floor(c15/1)-2*floor(c15/2))}
VT18_3  trim18_3s  0 dc {vdd*(floor(c18/8)-2*floor(c18/16))}
VT18_2  trim18_2s  0 dc {vdd*(floor(c18/4)-2*floor(c18/8))}
VT18_1  trim18_1s  0 dc {vdd*(floor(c18/2)-2*floor(c18/4))}
VT18_0  trim18_0s  0 dc {vdd*(floor(c18/1)-2*floor(c18/2))}
VT21_3  trim21_3s  0 dc {vdd*(floor(c21/8)-2*floor(c21/16))}
VT21_2  trim21_2s  0 dc {vdd*(floor(c21/4)-2*floor(c21/8))}
VT21_1  trim21_1s  0 dc {vdd*(floor(c21/2)-2*floor(c21/4))}
VT21_0  trim21_0s  0 dc {vdd*(floor(c21/1)-2*floor(c21/2))}
RT3_3   trim3_3s   trim3_3   2k
RT3_2   trim3_2s   trim3_2   2k
RT3_1   trim3_1s   trim3_1   2k
RT3_0   trim3_0s   trim3_0   2k
RT6_3   trim6_3s   trim6_3   2k
RT6_2   trim6_2s   trim6_2   2k
RT6_1   trim6_1s   trim6_1   2k
RT6_0   trim6_0s   trim6_0   2k
RT9_3   trim9_3s   trim9_3   2k
RT9_2   trim9_2s   trim9_2   2k
RT9_1   trim9_1s   trim9_1   2k
RT9_0   trim9_0s   trim9_0   2k
RT12_3  trim12_3s  trim12_3  2k
RT12_2  trim12_2s  trim12_2  2k
RT12_1  trim12_1s  trim12_1  2k
RT12_0  trim12_0s  trim12_0  2k
RT15_3  trim15_3s  trim15_3  2k
RT15_2  trim15_2s  trim15_2  2k
RT15_1  trim15_1s  trim15_1  2k
RT15_0  trim15_0s  trim15_0  2k
RT18_3  trim18_3s  trim18_3  2k
RT18_2  trim18_2s  trim18_2  2k
RT18_1  trim18_1s  trim18_1  2k
RT18_0  trim18_0s  trim18_0  2k
RT21_3  trim21_3s  trim21_3  2k
RT21_2  trim21_2s  trim21_2  2k
RT21_1  trim21_1s  trim21_1  2k
RT21_0  trim21_0s  trim21_0  2k

* ---- decoder, its outputs on the gate buffers' inputs ----
XDEC clk rstn code2 code1 code0
+ trim3_3 trim3_2 trim3_1 trim3_0 trim6_3 trim6_2 trim6_1 trim6_0
+ trim9_3 trim9_2 trim9_1 trim9_0 trim12_3 trim12_2 trim12_1 trim12_0
+ trim15_3 trim15_2 trim15_1 trim15_0 trim18_3 trim18_2 trim18_1 trim18_0
+ trim21_3 trim21_2 trim21_1 trim21_0
+ en21 en18 en15 en12 en9 en6 en3 en0
+ sh21 sh18 sh15 sh12 sh9 sh6 sh3 sh0
+ tg3_3 tg3_2 tg3_1 tg3_0 tg6_3 tg6_2 tg6_1 tg6_0
+ tg9_3 tg9_2 tg9_1 tg9_0 tg12_3 tg12_2 tg12_1 tg12_0
+ tg15_3 tg15_2 tg15_1 tg15_0 tg18_3 tg18_2 tg18_1 tg18_0
+ tg21_3 tg21_2 tg21_1 tg21_0
+ vddd 0 eldstep_t_dec

* ---- macro ----
XDUT in out vdd 0 en0 en3 en6 en9 en12 en15 en18 en21
+ sh0 sh3 sh6 sh9 sh12 sh15 sh18 sh21
+ tg3_0 tg3_1 tg3_2 tg3_3 tg6_0 tg6_1 tg6_2 tg6_3
+ tg9_0 tg9_1 tg9_2 tg9_3 tg12_0 tg12_1 tg12_2 tg12_3
+ tg15_0 tg15_1 tg15_2 tg15_3 tg18_0 tg18_1 tg18_2 tg18_3
+ tg21_0 tg21_1 tg21_2 tg21_3
+ eldstep_t

* ---- every state, measured over five clock periods from 150 ns ----
* The decoder leaves reset at the edges of 30 and 50 ns and reaches its
* state at 90 ns. The series gates then settle for ten time constants.
* A state that is not reached prints no idd_ua, which fails the row.
.options method=gear
.control
save i(VDD) i(VDDD) v(vdd) v(en0) v(en3) v(en6) v(en9) v(en12) v(en15) v(en18) v(en21)
save v(sh0) v(sh3) v(sh6) v(sh9) v(sh12) v(sh15) v(sh18) v(sh21)
let worst = 0
let worst_decoder = 0
let worst_macro = 0
let missed = 0
foreach p 0 3 6 9 12 15 18 21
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

  * state check, the state's own series enable alone, every branch shunt on
  * and M0s on unless the through path is
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let series_high = (v(en0)[last] gt half) + (v(en3)[last] gt half) + (v(en6)[last] gt half)
  let series_high = series_high + (v(en9)[last] gt half) + (v(en12)[last] gt half)
  let series_high = series_high + (v(en15)[last] gt half) + (v(en18)[last] gt half)
  let series_high = series_high + (v(en21)[last] gt half)
  let shunt_high = (v(sh3)[last] gt half) + (v(sh6)[last] gt half) + (v(sh9)[last] gt half)
  let shunt_high = shunt_high + (v(sh12)[last] gt half) + (v(sh15)[last] gt half)
  let shunt_high = shunt_high + (v(sh18)[last] gt half) + (v(sh21)[last] gt half)
  let own_series = v(en{$p})[last] gt half
  let through_shunt = v(sh0)[last] gt half
  if $p = 0
    let through_shunt_expected = 0
  else
    let through_shunt_expected = 1
  end
  if (series_high ne 1) or (own_series ne 1) or (shunt_high ne 7) or (through_shunt ne through_shunt_expected)
    echo "iddq_decoder: state $p not reached"
    echo "iddq_decoder: $&series_high series and $&shunt_high branch shunt enables high, M0s $&through_shunt"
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
