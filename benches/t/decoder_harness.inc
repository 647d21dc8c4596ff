* ---------------------------------------------------------------------------
* decoder_harness.inc  ports, T decoder and macro for the co-simulated benches
* ---------------------------------------------------------------------------
* The deck sets trelease, the trim codes trim3 to trim21 and its code sources.

* ---- supply ----
VDD vdd 0 dc {vdd}

* ---- 50-ohm ports with pads, -15 dBm available at 1 GHz ----
VRF src 0 dc 0 sin(0 0.1125 1g)
RS  src rfin 50
CPI rfin 0 100f
CPO rfout 0 100f
RL  rfout 0 50

* ---- clock and reset ----
* Rising clock edges at 10 ns + k 20 ns, falling edges 10 ns later. The deck
* releases reset in a low phase of the clock.
VCLK clk  0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VRST rstn 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})

* ---- static trim inputs ----
VT3_3   trim3_3   0 dc {vdd*(floor(trim3/8)-2*floor(trim3/16))}
VT3_2   trim3_2   0 dc {vdd*(floor(trim3/4)-2*floor(trim3/8))}
VT3_1   trim3_1   0 dc {vdd*(floor(trim3/2)-2*floor(trim3/4))}
VT3_0   trim3_0   0 dc {vdd*(floor(trim3/1)-2*floor(trim3/2))}
VT6_3   trim6_3   0 dc {vdd*(floor(trim6/8)-2*floor(trim6/16))}
VT6_2   trim6_2   0 dc {vdd*(floor(trim6/4)-2*floor(trim6/8))}
VT6_1   trim6_1   0 dc {vdd*(floor(trim6/2)-2*floor(trim6/4))}
VT6_0   trim6_0   0 dc {vdd*(floor(trim6/1)-2*floor(trim6/2))}
VT9_3   trim9_3   0 dc {vdd*(floor(trim9/8)-2*floor(trim9/16))}
VT9_2   trim9_2   0 dc {vdd*(floor(trim9/4)-2*floor(trim9/8))}
VT9_1   trim9_1   0 dc {vdd*(floor(trim9/2)-2*floor(trim9/4))}
VT9_0   trim9_0   0 dc {vdd*(floor(trim9/1)-2*floor(trim9/2))}
VT12_3  trim12_3  0 dc {vdd*(floor(trim12/8)-2*floor(trim12/16))}
VT12_2  trim12_2  0 dc {vdd*(floor(trim12/4)-2*floor(trim12/8))}
VT12_1  trim12_1  0 dc {vdd*(floor(trim12/2)-2*floor(trim12/4))}
VT12_0  trim12_0  0 dc {vdd*(floor(trim12/1)-2*floor(trim12/2))}
VT15_3  trim15_3  0 dc {vdd*(floor(trim15/8)-2*floor(trim15/16))}
VT15_2  trim15_2  0 dc {vdd*(floor(trim15/4)-2*floor(trim15/8))}
VT15_1  trim15_1  0 dc {vdd*(floor(trim15/2)-2*floor(trim15/4))}
VT15_0  trim15_0  0 dc {vdd*(floor(trim15/1)-2*floor(trim15/2))}
VT18_3  trim18_3  0 dc {vdd*(floor(trim18/8)-2*floor(trim18/16))}
VT18_2  trim18_2  0 dc {vdd*(floor(trim18/4)-2*floor(trim18/8))}
VT18_1  trim18_1  0 dc {vdd*(floor(trim18/2)-2*floor(trim18/4))}
VT18_0  trim18_0  0 dc {vdd*(floor(trim18/1)-2*floor(trim18/2))}
VT21_3  trim21_3  0 dc {vdd*(floor(trim21/8)-2*floor(trim21/16))}
VT21_2  trim21_2  0 dc {vdd*(floor(trim21/4)-2*floor(trim21/8))}
VT21_1  trim21_1  0 dc {vdd*(floor(trim21/2)-2*floor(trim21/4))}
VT21_0  trim21_0  0 dc {vdd*(floor(trim21/1)-2*floor(trim21/2))}

* ---- decoder inputs ----
* Both thresholds sit at vdd/2. A gap between them would pass an unknown
* state on each clock edge, which Icarus takes as an extra posedge.
AIN [clk rstn code2 code1 code0
+     trim3_3 trim3_2 trim3_1 trim3_0 trim6_3 trim6_2 trim6_1 trim6_0
+     trim9_3 trim9_2 trim9_1 trim9_0 trim12_3 trim12_2 trim12_1 trim12_0
+     trim15_3 trim15_2 trim15_1 trim15_0 trim18_3 trim18_2 trim18_1 trim18_0
+     trim21_3 trim21_2 trim21_1 trim21_0]
+   [d_clk d_rstn d_code2 d_code1 d_code0
+     d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0
+     d_trim9_3 d_trim9_2 d_trim9_1 d_trim9_0 d_trim12_3 d_trim12_2 d_trim12_1 d_trim12_0
+     d_trim15_3 d_trim15_2 d_trim15_1 d_trim15_0 d_trim18_3 d_trim18_2 d_trim18_1 d_trim18_0
+     d_trim21_3 d_trim21_2 d_trim21_1 d_trim21_0]
+   to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* ---- decoder ----
* Nets run port by port (din_control, din_trim, dout_path, dout_trim), each
* from its most significant bit.
ADEC [d_clk d_rstn d_code2 d_code1 d_code0
+      d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0
+      d_trim9_3 d_trim9_2 d_trim9_1 d_trim9_0 d_trim12_3 d_trim12_2 d_trim12_1 d_trim12_0
+      d_trim15_3 d_trim15_2 d_trim15_1 d_trim15_0 d_trim18_3 d_trim18_2 d_trim18_1 d_trim18_0
+      d_trim21_3 d_trim21_2 d_trim21_1 d_trim21_0]
+    [d_en21 d_en18 d_en15 d_en12 d_en9 d_en6 d_en3 d_en0
+      d_sh21 d_sh18 d_sh15 d_sh12 d_sh9 d_sh6 d_sh3 d_sh0
+      d_tg3_3 d_tg3_2 d_tg3_1 d_tg3_0 d_tg6_3 d_tg6_2 d_tg6_1 d_tg6_0
+      d_tg9_3 d_tg9_2 d_tg9_1 d_tg9_0 d_tg12_3 d_tg12_2 d_tg12_1 d_tg12_0
+      d_tg15_3 d_tg15_2 d_tg15_1 d_tg15_0 d_tg18_3 d_tg18_2 d_tg18_1 d_tg18_0
+      d_tg21_3 d_tg21_2 d_tg21_1 d_tg21_0]
+    decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/eldstep_t_cosim.vvp"]
+ delay=150p

* ---- decoder outputs, 100 ps edges behind 2 kohm ----
AOUT [d_en21 d_en18 d_en15 d_en12 d_en9 d_en6 d_en3 d_en0
+      d_sh21 d_sh18 d_sh15 d_sh12 d_sh9 d_sh6 d_sh3 d_sh0
+      d_tg3_3 d_tg3_2 d_tg3_1 d_tg3_0 d_tg6_3 d_tg6_2 d_tg6_1 d_tg6_0
+      d_tg9_3 d_tg9_2 d_tg9_1 d_tg9_0 d_tg12_3 d_tg12_2 d_tg12_1 d_tg12_0
+      d_tg15_3 d_tg15_2 d_tg15_1 d_tg15_0 d_tg18_3 d_tg18_2 d_tg18_1 d_tg18_0
+      d_tg21_3 d_tg21_2 d_tg21_1 d_tg21_0]
+    [en21s en18s en15s en12s en9s en6s en3s en0s
+      sh21s sh18s sh15s sh12s sh9s sh6s sh3s sh0s
+      tg3_3s tg3_2s tg3_1s tg3_0s tg6_3s tg6_2s tg6_1s tg6_0s
+      tg9_3s tg9_2s tg9_1s tg9_0s tg12_3s tg12_2s tg12_1s tg12_0s
+      tg15_3s tg15_2s tg15_1s tg15_0s tg18_3s tg18_2s tg18_1s tg18_0s
+      tg21_3s tg21_2s tg21_1s tg21_0s]
+    to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)

REN0     en0s     en0     2k
REN3     en3s     en3     2k
REN6     en6s     en6     2k
REN9     en9s     en9     2k
REN12    en12s    en12    2k
REN15    en15s    en15    2k
REN18    en18s    en18    2k
REN21    en21s    en21    2k
RSH0     sh0s     sh0     2k
RSH3     sh3s     sh3     2k
RSH6     sh6s     sh6     2k
RSH9     sh9s     sh9     2k
RSH12    sh12s    sh12    2k
RSH15    sh15s    sh15    2k
RSH18    sh18s    sh18    2k
RSH21    sh21s    sh21    2k
RTG3_0   tg3_0s   tg3_0   2k
RTG3_1   tg3_1s   tg3_1   2k
RTG3_2   tg3_2s   tg3_2   2k
RTG3_3   tg3_3s   tg3_3   2k
RTG6_0   tg6_0s   tg6_0   2k
RTG6_1   tg6_1s   tg6_1   2k
RTG6_2   tg6_2s   tg6_2   2k
RTG6_3   tg6_3s   tg6_3   2k
RTG9_0   tg9_0s   tg9_0   2k
RTG9_1   tg9_1s   tg9_1   2k
RTG9_2   tg9_2s   tg9_2   2k
RTG9_3   tg9_3s   tg9_3   2k
RTG12_0  tg12_0s  tg12_0  2k
RTG12_1  tg12_1s  tg12_1  2k
RTG12_2  tg12_2s  tg12_2  2k
RTG12_3  tg12_3s  tg12_3  2k
RTG15_0  tg15_0s  tg15_0  2k
RTG15_1  tg15_1s  tg15_1  2k
RTG15_2  tg15_2s  tg15_2  2k
RTG15_3  tg15_3s  tg15_3  2k
RTG18_0  tg18_0s  tg18_0  2k
RTG18_1  tg18_1s  tg18_1  2k
RTG18_2  tg18_2s  tg18_2  2k
RTG18_3  tg18_3s  tg18_3  2k
RTG21_0  tg21_0s  tg21_0  2k
RTG21_1  tg21_1s  tg21_1  2k
RTG21_2  tg21_2s  tg21_2  2k
RTG21_3  tg21_3s  tg21_3  2k

* ---- macro ----
XDUT rfin rfout vdd 0 en0 en3 en6 en9 en12 en15 en18 en21
+ sh0 sh3 sh6 sh9 sh12 sh15 sh18 sh21
+ tg3_0 tg3_1 tg3_2 tg3_3 tg6_0 tg6_1 tg6_2 tg6_3
+ tg9_0 tg9_1 tg9_2 tg9_3 tg12_0 tg12_1 tg12_2 tg12_3
+ tg15_0 tg15_1 tg15_2 tg15_3 tg18_0 tg18_1 tg18_2 tg18_3
+ tg21_0 tg21_1 tg21_2 tg21_3
+ eldstep_t
