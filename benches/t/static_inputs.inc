* ---------------------------------------------------------------------------
* static_inputs.inc  static gate-buffer inputs of eldstep_t
* ---------------------------------------------------------------------------
* One copy of eldstep_t held in one state. Every input is a DC level behind
* 2 kohm, as the decoder's outputs are. As the decoder does, every shunt of a
* T branch stays on, M0s is on whenever the through path is off, and a trim
* gate follows its code bit whatever the state.

.subckt eldstep_t_state RFIN RFOUT state=0 trim3=8 trim6=8 trim9=8 trim12=8 trim15=8 trim18=8 trim21=8

VDD vdd 0 dc {vdd}

* ---- series enables ----
VEN0   en0s   0 dc {vdd*(state==0)}
VEN3   en3s   0 dc {vdd*(state==3)}
VEN6   en6s   0 dc {vdd*(state==6)}
VEN9   en9s   0 dc {vdd*(state==9)}
VEN12  en12s  0 dc {vdd*(state==12)}
VEN15  en15s  0 dc {vdd*(state==15)}
VEN18  en18s  0 dc {vdd*(state==18)}
VEN21  en21s  0 dc {vdd*(state==21)}
REN0   en0s   en0   2k
REN3   en3s   en3   2k
REN6   en6s   en6   2k
REN9   en9s   en9   2k
REN12  en12s  en12  2k
REN15  en15s  en15  2k
REN18  en18s  en18  2k
REN21  en21s  en21  2k

* ---- shunt enables ----
VSH0   sh0s   0 dc {vdd*(1-(state==0))}
VSH    shs    0 dc {vdd}
RSH0   sh0s   sh0   2k
RSH3   shs    sh3   2k
RSH6   shs    sh6   2k
RSH9   shs    sh9   2k
RSH12  shs    sh12  2k
RSH15  shs    sh15  2k
RSH18  shs    sh18  2k
RSH21  shs    sh21  2k

* ---- trim gates, bit k of each branch's code ----
VTG3_0   tg3_0s  0 dc {vdd*(floor(trim3/1)-2*floor(trim3/2))}
VTG3_1   tg3_1s  0 dc {vdd*(floor(trim3/2)-2*floor(trim3/4))}
VTG3_2   tg3_2s  0 dc {vdd*(floor(trim3/4)-2*floor(trim3/8))}
VTG3_3   tg3_3s  0 dc {vdd*(floor(trim3/8)-2*floor(trim3/16))}
VTG6_0   tg6_0s  0 dc {vdd*(floor(trim6/1)-2*floor(trim6/2))}
VTG6_1   tg6_1s  0 dc {vdd*(floor(trim6/2)-2*floor(trim6/4))}
VTG6_2   tg6_2s  0 dc {vdd*(floor(trim6/4)-2*floor(trim6/8))}
VTG6_3   tg6_3s  0 dc {vdd*(floor(trim6/8)-2*floor(trim6/16))}
VTG9_0   tg9_0s  0 dc {vdd*(floor(trim9/1)-2*floor(trim9/2))}
VTG9_1   tg9_1s  0 dc {vdd*(floor(trim9/2)-2*floor(trim9/4))}
VTG9_2   tg9_2s  0 dc {vdd*(floor(trim9/4)-2*floor(trim9/8))}
VTG9_3   tg9_3s  0 dc {vdd*(floor(trim9/8)-2*floor(trim9/16))}
VTG12_0  tg12_0s 0 dc {vdd*(floor(trim12/1)-2*floor(trim12/2))}
VTG12_1  tg12_1s 0 dc {vdd*(floor(trim12/2)-2*floor(trim12/4))}
VTG12_2  tg12_2s 0 dc {vdd*(floor(trim12/4)-2*floor(trim12/8))}
VTG12_3  tg12_3s 0 dc {vdd*(floor(trim12/8)-2*floor(trim12/16))}
VTG15_0  tg15_0s 0 dc {vdd*(floor(trim15/1)-2*floor(trim15/2))}
VTG15_1  tg15_1s 0 dc {vdd*(floor(trim15/2)-2*floor(trim15/4))}
VTG15_2  tg15_2s 0 dc {vdd*(floor(trim15/4)-2*floor(trim15/8))}
VTG15_3  tg15_3s 0 dc {vdd*(floor(trim15/8)-2*floor(trim15/16))}
VTG18_0  tg18_0s 0 dc {vdd*(floor(trim18/1)-2*floor(trim18/2))}
VTG18_1  tg18_1s 0 dc {vdd*(floor(trim18/2)-2*floor(trim18/4))}
VTG18_2  tg18_2s 0 dc {vdd*(floor(trim18/4)-2*floor(trim18/8))}
VTG18_3  tg18_3s 0 dc {vdd*(floor(trim18/8)-2*floor(trim18/16))}
VTG21_0  tg21_0s 0 dc {vdd*(floor(trim21/1)-2*floor(trim21/2))}
VTG21_1  tg21_1s 0 dc {vdd*(floor(trim21/2)-2*floor(trim21/4))}
VTG21_2  tg21_2s 0 dc {vdd*(floor(trim21/4)-2*floor(trim21/8))}
VTG21_3  tg21_3s 0 dc {vdd*(floor(trim21/8)-2*floor(trim21/16))}
RTG3_0   tg3_0s  tg3_0  2k
RTG3_1   tg3_1s  tg3_1  2k
RTG3_2   tg3_2s  tg3_2  2k
RTG3_3   tg3_3s  tg3_3  2k
RTG6_0   tg6_0s  tg6_0  2k
RTG6_1   tg6_1s  tg6_1  2k
RTG6_2   tg6_2s  tg6_2  2k
RTG6_3   tg6_3s  tg6_3  2k
RTG9_0   tg9_0s  tg9_0  2k
RTG9_1   tg9_1s  tg9_1  2k
RTG9_2   tg9_2s  tg9_2  2k
RTG9_3   tg9_3s  tg9_3  2k
RTG12_0  tg12_0s tg12_0 2k
RTG12_1  tg12_1s tg12_1 2k
RTG12_2  tg12_2s tg12_2 2k
RTG12_3  tg12_3s tg12_3 2k
RTG15_0  tg15_0s tg15_0 2k
RTG15_1  tg15_1s tg15_1 2k
RTG15_2  tg15_2s tg15_2 2k
RTG15_3  tg15_3s tg15_3 2k
RTG18_0  tg18_0s tg18_0 2k
RTG18_1  tg18_1s tg18_1 2k
RTG18_2  tg18_2s tg18_2 2k
RTG18_3  tg18_3s tg18_3 2k
RTG21_0  tg21_0s tg21_0 2k
RTG21_1  tg21_1s tg21_1 2k
RTG21_2  tg21_2s tg21_2 2k
RTG21_3  tg21_3s tg21_3 2k

* ---- macro ----
XDUT RFIN RFOUT vdd 0 en0 en3 en6 en9 en12 en15 en18 en21 sh0 sh3 sh6 sh9 sh12 sh15 sh18 sh21
+ tg3_0 tg3_1 tg3_2 tg3_3 tg6_0 tg6_1 tg6_2 tg6_3 tg9_0 tg9_1 tg9_2 tg9_3
+ tg12_0 tg12_1 tg12_2 tg12_3 tg15_0 tg15_1 tg15_2 tg15_3 tg18_0 tg18_1 tg18_2 tg18_3
+ tg21_0 tg21_1 tg21_2 tg21_3 eldstep_t

.ends eldstep_t_state
