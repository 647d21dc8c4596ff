* ---------------------------------------------------------------------------
* model_paper_pi.spice  -6 dB Pi of the cancellation paper's example
* ---------------------------------------------------------------------------
* Leg totals of a Pi matched to 50 ohm at A = -6 dB (Appendix A): Rx = 37.352
* and Ry = 150.476 ohm. Each resistor is its leg total less the switch's
* 650 ohm.um / W. M3 is the input shunt at 40 um and M2 the output shunt at
* 20 um, which give M1 = 88 um by equation 6.

.subckt paper_pi in out g1 gs vss
R1   in    m1d   29.9655
XM1  m1d   gate1 out   vss sg13_lv_nmos w=88u l=0.13u ng=36
RG1  g1    gate1 100k
R3   in    n3    134.2260
XM3  n3    gs    vss   vss sg13_lv_nmos w=40u l=0.13u ng=16
R2   out   n2    117.9760
XM2  n2    gs    vss   vss sg13_lv_nmos w=20u l=0.13u ng=8
.ends paper_pi

* M1 at half the width, R1 raised to keep Rx
.subckt paper_pi_half in out g1 gs vss
R1   in    m1d   22.5791
XM1  m1d   gate1 out   vss sg13_lv_nmos w=44u l=0.13u ng=18
RG1  g1    gate1 100k
R3   in    n3    134.2260
XM3  n3    gs    vss   vss sg13_lv_nmos w=40u l=0.13u ng=16
R2   out   n2    117.9760
XM2  n2    gs    vss   vss sg13_lv_nmos w=20u l=0.13u ng=8
.ends paper_pi_half

* shunt widths interchanged between input and output
.subckt paper_pi_swapped in out g1 gs vss
R1   in    m1d   29.9655
XM1  m1d   gate1 out   vss sg13_lv_nmos w=88u l=0.13u ng=36
RG1  g1    gate1 100k
R3   in    n3    117.9760
XM3  n3    gs    vss   vss sg13_lv_nmos w=20u l=0.13u ng=8
R2   out   n2    134.2260
XM2  n2    gs    vss   vss sg13_lv_nmos w=40u l=0.13u ng=16
.ends paper_pi_swapped

* ideal resistive Pi, 12 dB between 50-ohm ports: series 93.247, shunts 83.545
.subckt resistor_pi in out vss
RS   in    out   93.2471
RA   in    vss   83.5450
RB   out   vss   83.5450
.ends resistor_pi

* lone series resistor of 50 ohm
.subckt series_50 in out vss
RS   in    out   50
.ends series_50

* series 50 ohm with an off switch from its output to VSS, gate held
.subckt off_shunt in out g vss
RS   in    out   50
XM   out   g     vss   vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends off_shunt
