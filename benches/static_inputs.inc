* ---------------------------------------------------------------------------
* static_inputs.inc  static gate-buffer inputs for the AC and RF benches
* ---------------------------------------------------------------------------
* path selects the state (0, 6, 12, 18, 24 dB) and c6..c24 the trim codes.
* Every input is a DC level behind 2 kohm, as the decoder's outputs are.

.param path=0 c6=8 c12=8 c18=8 c24=8

* ---- series and shunt enables ----
VEN0  en0s  0 dc {vdd*(path==0)}
VEN6  en6s  0 dc {vdd*(path==6)}
VEN12 en12s 0 dc {vdd*(path==12)}
VEN18 en18s 0 dc {vdd*(path==18)}
VEN24 en24s 0 dc {vdd*(path==24)}
REN0  en0s  en0  2k
REN6  en6s  en6  2k
REN12 en12s en12 2k
REN18 en18s en18 2k
REN24 en24s en24 2k
RSH6  en6s  sh6  2k
RSH12 en12s sh12 2k
RSH18 en18s sh18 2k
RSH24 en24s sh24 2k

* ---- trim gates, bit i of each branch's code while its branch is on ----
VTG6_0  tg6_0s  0 dc {vdd*(path==6)*(floor(c6/1)-2*floor(c6/2))}
VTG6_1  tg6_1s  0 dc {vdd*(path==6)*(floor(c6/2)-2*floor(c6/4))}
VTG6_2  tg6_2s  0 dc {vdd*(path==6)*(floor(c6/4)-2*floor(c6/8))}
VTG6_3  tg6_3s  0 dc {vdd*(path==6)*(floor(c6/8)-2*floor(c6/16))}
VTG12_0 tg12_0s 0 dc {vdd*(path==12)*(floor(c12/1)-2*floor(c12/2))}
VTG12_1 tg12_1s 0 dc {vdd*(path==12)*(floor(c12/2)-2*floor(c12/4))}
VTG12_2 tg12_2s 0 dc {vdd*(path==12)*(floor(c12/4)-2*floor(c12/8))}
VTG12_3 tg12_3s 0 dc {vdd*(path==12)*(floor(c12/8)-2*floor(c12/16))}
VTG18_0 tg18_0s 0 dc {vdd*(path==18)*(floor(c18/1)-2*floor(c18/2))}
VTG18_1 tg18_1s 0 dc {vdd*(path==18)*(floor(c18/2)-2*floor(c18/4))}
VTG18_2 tg18_2s 0 dc {vdd*(path==18)*(floor(c18/4)-2*floor(c18/8))}
VTG18_3 tg18_3s 0 dc {vdd*(path==18)*(floor(c18/8)-2*floor(c18/16))}
VTG24_0 tg24_0s 0 dc {vdd*(path==24)*(floor(c24/1)-2*floor(c24/2))}
VTG24_1 tg24_1s 0 dc {vdd*(path==24)*(floor(c24/2)-2*floor(c24/4))}
VTG24_2 tg24_2s 0 dc {vdd*(path==24)*(floor(c24/4)-2*floor(c24/8))}
VTG24_3 tg24_3s 0 dc {vdd*(path==24)*(floor(c24/8)-2*floor(c24/16))}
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

* ---- supply and macro ----
VDD vdd 0 dc {vdd}
XDUT in out vdd 0 0 0 en0 en6 en12 en18 en24 sh6 sh12 sh18 sh24
+ tg6_0 tg6_1 tg6_2 tg6_3 tg12_0 tg12_1 tg12_2 tg12_3
+ tg18_0 tg18_1 tg18_2 tg18_3 tg24_0 tg24_1 tg24_2 tg24_3 eldstep
