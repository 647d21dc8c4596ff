* ---------------------------------------------------------------------------
* decoder_harness.inc  ports, decoder and macro for the co-simulated benches
* ---------------------------------------------------------------------------
* The deck sets trelease, the trim codes trim6 to trim24 and its code sources.

* ---- supply ----
VDD vdd 0 dc {vdd}

* ---- 50-ohm ports with pads, -15 dBm available at 1 GHz ----
VRF src 0 dc 0 sin(0 0.1125 1g)
RS  src rfin 50
CPI rfin 0 100f
CPO rfout 0 100f
RL  rfout 0 50

* ---- clock and reset ----
* Rising clock edges at 10 ns + k 20 ns. Each deck moves its code 2 ns after
* an edge, on nodes code2 to code0.
VCLK clk  0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VRST rstn 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})

* ---- static trim inputs ----
VT6_3  trim6_3  0 dc {vdd*(floor(trim6/8)-2*floor(trim6/16))}
VT6_2  trim6_2  0 dc {vdd*(floor(trim6/4)-2*floor(trim6/8))}
VT6_1  trim6_1  0 dc {vdd*(floor(trim6/2)-2*floor(trim6/4))}
VT6_0  trim6_0  0 dc {vdd*(floor(trim6/1)-2*floor(trim6/2))}
VT12_3 trim12_3 0 dc {vdd*(floor(trim12/8)-2*floor(trim12/16))}
VT12_2 trim12_2 0 dc {vdd*(floor(trim12/4)-2*floor(trim12/8))}
VT12_1 trim12_1 0 dc {vdd*(floor(trim12/2)-2*floor(trim12/4))}
VT12_0 trim12_0 0 dc {vdd*(floor(trim12/1)-2*floor(trim12/2))}
VT18_3 trim18_3 0 dc {vdd*(floor(trim18/8)-2*floor(trim18/16))}
VT18_2 trim18_2 0 dc {vdd*(floor(trim18/4)-2*floor(trim18/8))}
VT18_1 trim18_1 0 dc {vdd*(floor(trim18/2)-2*floor(trim18/4))}
VT18_0 trim18_0 0 dc {vdd*(floor(trim18/1)-2*floor(trim18/2))}
VT24_3 trim24_3 0 dc {vdd*(floor(trim24/8)-2*floor(trim24/16))}
VT24_2 trim24_2 0 dc {vdd*(floor(trim24/4)-2*floor(trim24/8))}
VT24_1 trim24_1 0 dc {vdd*(floor(trim24/2)-2*floor(trim24/4))}
VT24_0 trim24_0 0 dc {vdd*(floor(trim24/1)-2*floor(trim24/2))}

* ---- decoder inputs ----
* Both thresholds sit at vdd/2. A gap between them would pass an unknown
* state on each clock edge, which Icarus takes as an extra posedge.
AIN [clk rstn code2 code1 code0
+    trim6_3 trim6_2 trim6_1 trim6_0 trim12_3 trim12_2 trim12_1 trim12_0
+    trim18_3 trim18_2 trim18_1 trim18_0 trim24_3 trim24_2 trim24_1 trim24_0]
+   [d_clk d_rstn d_code2 d_code1 d_code0
+    d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0 d_trim12_3 d_trim12_2 d_trim12_1 d_trim12_0
+    d_trim18_3 d_trim18_2 d_trim18_1 d_trim18_0 d_trim24_3 d_trim24_2 d_trim24_1 d_trim24_0]
+   to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* ---- decoder ----
* Vectors run from the most significant bit of the module's din and dout.
ADEC [d_clk d_rstn d_code2 d_code1 d_code0
+     d_trim6_3 d_trim6_2 d_trim6_1 d_trim6_0 d_trim12_3 d_trim12_2 d_trim12_1 d_trim12_0
+     d_trim18_3 d_trim18_2 d_trim18_1 d_trim18_0 d_trim24_3 d_trim24_2 d_trim24_1 d_trim24_0]
+    [d_en24 d_en18 d_en12 d_en6 d_en0 d_sh24 d_sh18 d_sh12 d_sh6
+     d_tg6_3 d_tg6_2 d_tg6_1 d_tg6_0 d_tg12_3 d_tg12_2 d_tg12_1 d_tg12_0
+     d_tg18_3 d_tg18_2 d_tg18_1 d_tg18_0 d_tg24_3 d_tg24_2 d_tg24_1 d_tg24_0]
+    decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/eldstep_cosim.vvp"]
+ delay=150p

* ---- decoder outputs, 100 ps edges behind 2 kohm ----
AOUT [d_en24 d_en18 d_en12 d_en6 d_en0 d_sh24 d_sh18 d_sh12 d_sh6
+     d_tg6_3 d_tg6_2 d_tg6_1 d_tg6_0 d_tg12_3 d_tg12_2 d_tg12_1 d_tg12_0
+     d_tg18_3 d_tg18_2 d_tg18_1 d_tg18_0 d_tg24_3 d_tg24_2 d_tg24_1 d_tg24_0]
+    [en24s en18s en12s en6s en0s sh24s sh18s sh12s sh6s
+     tg6_3s tg6_2s tg6_1s tg6_0s tg12_3s tg12_2s tg12_1s tg12_0s
+     tg18_3s tg18_2s tg18_1s tg18_0s tg24_3s tg24_2s tg24_1s tg24_0s]
+    to_level
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p)

REN0    en0s    en0    2k
REN6    en6s    en6    2k
REN12   en12s   en12   2k
REN18   en18s   en18   2k
REN24   en24s   en24   2k
RSH6    sh6s    sh6    2k
RSH12   sh12s   sh12   2k
RSH18   sh18s   sh18   2k
RSH24   sh24s   sh24   2k
RTG6_0  tg6_0s  tg6_0  2k
RTG6_1  tg6_1s  tg6_1  2k
RTG6_2  tg6_2s  tg6_2  2k
RTG6_3  tg6_3s  tg6_3  2k
RTG12_0 tg12_0s tg12_0 2k
RTG12_1 tg12_1s tg12_1 2k
RTG12_2 tg12_2s tg12_2 2k
RTG12_3 tg12_3s tg12_3 2k
RTG18_0 tg18_0s tg18_0 2k
RTG18_1 tg18_1s tg18_1 2k
RTG18_2 tg18_2s tg18_2 2k
RTG18_3 tg18_3s tg18_3 2k
RTG24_0 tg24_0s tg24_0 2k
RTG24_1 tg24_1s tg24_1 2k
RTG24_2 tg24_2s tg24_2 2k
RTG24_3 tg24_3s tg24_3 2k

* ---- macro ----
XDUT rfin rfout vdd 0 0 0 en0 en6 en12 en18 en24 sh6 sh12 sh18 sh24
+ tg6_0 tg6_1 tg6_2 tg6_3 tg12_0 tg12_1 tg12_2 tg12_3
+ tg18_0 tg18_1 tg18_2 tg18_3 tg24_0 tg24_1 tg24_2 tg24_3 eldstep
