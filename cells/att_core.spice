* ---------------------------------------------------------------------------
* att_core.spice  Pi branches with trim banks
* ---------------------------------------------------------------------------
* Sizes follow doc/sizing_table.txt at tt. Every leg and sub-leg of a branch
* uses rppd strips of one length, so that its end fraction is common and the
* ends' own temperature coefficient leaves the ratios alone. Its length gives
* the branch its least drawn area. Parallel strips use the kit resistor's own m.
* Each strip carries its peak current at +10 dBm (1 V across its whole leg)
* within the rppd rating and that of the Metal1 on its head, so a main shunt
* leg is a chain of strips in series, each seeing a share of the volt.
* A trim unit is a chain of strips in series, sub-leg i is 2^i units over a
* switch 2^i unit widths wide, and code 8 is nominal.

.subckt att_core I6 O6 I12 O12 I18 O18 I24 O24 G6 G12 G18 G24 S6 S12 S18 S24
+ T6_0 T6_1 T6_2 T6_3 T12_0 T12_1 T12_2 T12_3 T18_0 T18_1 T18_2 T18_3
+ T24_0 T24_1 T24_2 T24_3 VSSI VSSO VSS

* ---------------------------------------------------------------------------
* -6 dB branch  f1 0.22, fy 0.1267, strips 1.31 um long
* ---------------------------------------------------------------------------

* series leg, M1 at f1, gate through rhigh to follow the channel at RF
XR1A_6        I6        ma_6      VSS rppd w=4.955u l=1.31u b=0 m=7
XM1_6         ma_6      g1_6      mb_6      VSS sg13_lv_nmos w=97.6u l=0.13u ng=40
XRG1_6        G6        g1_6      VSS rhigh w=0.5u l=11.09u b=0
XR1B_6        mb_6      O6        VSS rppd w=4.955u l=1.31u b=0 m=7

* shunt leg at I6, every sub-leg at fy so a code keeps the cancellation
XRSi_6_1      I6        si_6_1    VSS rppd w=4.655u l=1.31u b=0 m=2
XRSi_6_2      si_6_1    si_6_2    VSS rppd w=4.655u l=1.31u b=0 m=2
XRSi_6_3      si_6_2    si_6      VSS rppd w=4.655u l=1.31u b=0 m=2
XMSi_6        si_6      S6        VSSI      VSS sg13_lv_nmos w=33.95u l=0.13u ng=14
XRTi0_6_1     I6        ti0_6_1   VSS rppd w=0.5u l=1.31u b=0
XRTi0_6_2     ti0_6_1   ti0_6_2   VSS rppd w=0.5u l=1.31u b=0
XRTi0_6_3     ti0_6_2   ti0_6_3   VSS rppd w=0.5u l=1.31u b=0
XRTi0_6_4     ti0_6_3   ti0_6_4   VSS rppd w=0.5u l=1.31u b=0
XRTi0_6_5     ti0_6_4   ti0_6     VSS rppd w=0.5u l=1.31u b=0
XMTi0_6       ti0_6     T6_0      VSSI      VSS sg13_lv_nmos w=1.115u l=0.13u ng=1
XRTi1_6_1     I6        ti1_6_1   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTi1_6_2     ti1_6_1   ti1_6_2   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTi1_6_3     ti1_6_2   ti1_6_3   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTi1_6_4     ti1_6_3   ti1_6_4   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTi1_6_5     ti1_6_4   ti1_6     VSS rppd w=0.5u l=1.31u b=0 m=2
XMTi1_6       ti1_6     T6_1      VSSI      VSS sg13_lv_nmos w=2.23u l=0.13u ng=1
XRTi2_6_1     I6        ti2_6_1   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTi2_6_2     ti2_6_1   ti2_6_2   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTi2_6_3     ti2_6_2   ti2_6_3   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTi2_6_4     ti2_6_3   ti2_6_4   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTi2_6_5     ti2_6_4   ti2_6     VSS rppd w=0.5u l=1.31u b=0 m=4
XMTi2_6       ti2_6     T6_2      VSSI      VSS sg13_lv_nmos w=4.46u l=0.13u ng=2
XRTi3_6_1     I6        ti3_6_1   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTi3_6_2     ti3_6_1   ti3_6_2   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTi3_6_3     ti3_6_2   ti3_6_3   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTi3_6_4     ti3_6_3   ti3_6_4   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTi3_6_5     ti3_6_4   ti3_6     VSS rppd w=0.5u l=1.31u b=0 m=8
XMTi3_6       ti3_6     T6_3      VSSI      VSS sg13_lv_nmos w=8.92u l=0.13u ng=4

* shunt leg at O6, every sub-leg at fy so a code keeps the cancellation
XRSo_6_1      O6        so_6_1    VSS rppd w=4.655u l=1.31u b=0 m=2
XRSo_6_2      so_6_1    so_6_2    VSS rppd w=4.655u l=1.31u b=0 m=2
XRSo_6_3      so_6_2    so_6      VSS rppd w=4.655u l=1.31u b=0 m=2
XMSo_6        so_6      S6        VSSO      VSS sg13_lv_nmos w=33.95u l=0.13u ng=14
XRTo0_6_1     O6        to0_6_1   VSS rppd w=0.5u l=1.31u b=0
XRTo0_6_2     to0_6_1   to0_6_2   VSS rppd w=0.5u l=1.31u b=0
XRTo0_6_3     to0_6_2   to0_6_3   VSS rppd w=0.5u l=1.31u b=0
XRTo0_6_4     to0_6_3   to0_6_4   VSS rppd w=0.5u l=1.31u b=0
XRTo0_6_5     to0_6_4   to0_6     VSS rppd w=0.5u l=1.31u b=0
XMTo0_6       to0_6     T6_0      VSSO      VSS sg13_lv_nmos w=1.115u l=0.13u ng=1
XRTo1_6_1     O6        to1_6_1   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTo1_6_2     to1_6_1   to1_6_2   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTo1_6_3     to1_6_2   to1_6_3   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTo1_6_4     to1_6_3   to1_6_4   VSS rppd w=0.5u l=1.31u b=0 m=2
XRTo1_6_5     to1_6_4   to1_6     VSS rppd w=0.5u l=1.31u b=0 m=2
XMTo1_6       to1_6     T6_1      VSSO      VSS sg13_lv_nmos w=2.23u l=0.13u ng=1
XRTo2_6_1     O6        to2_6_1   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTo2_6_2     to2_6_1   to2_6_2   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTo2_6_3     to2_6_2   to2_6_3   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTo2_6_4     to2_6_3   to2_6_4   VSS rppd w=0.5u l=1.31u b=0 m=4
XRTo2_6_5     to2_6_4   to2_6     VSS rppd w=0.5u l=1.31u b=0 m=4
XMTo2_6       to2_6     T6_2      VSSO      VSS sg13_lv_nmos w=4.46u l=0.13u ng=2
XRTo3_6_1     O6        to3_6_1   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTo3_6_2     to3_6_1   to3_6_2   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTo3_6_3     to3_6_2   to3_6_3   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTo3_6_4     to3_6_3   to3_6_4   VSS rppd w=0.5u l=1.31u b=0 m=8
XRTo3_6_5     to3_6_4   to3_6     VSS rppd w=0.5u l=1.31u b=0 m=8
XMTo3_6       to3_6     T6_3      VSSO      VSS sg13_lv_nmos w=8.92u l=0.13u ng=4

* ---------------------------------------------------------------------------
* -12 dB branch  f1 0.15, fy 0.15, strips 1.68 um long
* ---------------------------------------------------------------------------

* series leg, M1 at f1, gate through rhigh to follow the channel at RF
XR1A_12       I12       ma_12     VSS rppd w=3.875u l=1.68u b=0 m=4
XM1_12        ma_12     g1_12     mb_12     VSS sg13_lv_nmos w=56.465u l=0.13u ng=23
XRG1_12       G12       g1_12     VSS rhigh w=0.5u l=19.24u b=0
XR1B_12       mb_12     O12       VSS rppd w=3.875u l=1.68u b=0 m=4

* shunt leg at I12, every sub-leg at fy so a code keeps the cancellation.
* fy is above the Pi's own 0.132, so the shunt IM3 also cancels the selectors'.
XRSi_12_1     I12       si_12_1   VSS rppd w=4.945u l=1.68u b=0 m=3
XRSi_12_2     si_12_1   si_12     VSS rppd w=4.945u l=1.68u b=0 m=3
XMSi_12       si_12     S12       VSSI      VSS sg13_lv_nmos w=54.01u l=0.13u ng=22
XRTi0_12_1    I12       ti0_12_1  VSS rppd w=0.515u l=1.68u b=0
XRTi0_12_2    ti0_12_1  ti0_12_2  VSS rppd w=0.515u l=1.68u b=0
XRTi0_12_3    ti0_12_2  ti0_12_3  VSS rppd w=0.515u l=1.68u b=0
XRTi0_12_4    ti0_12_3  ti0_12    VSS rppd w=0.515u l=1.68u b=0
XMTi0_12      ti0_12    T12_0     VSSI      VSS sg13_lv_nmos w=0.955u l=0.13u ng=1
XRTi1_12_1    I12       ti1_12_1  VSS rppd w=0.515u l=1.68u b=0 m=2
XRTi1_12_2    ti1_12_1  ti1_12_2  VSS rppd w=0.515u l=1.68u b=0 m=2
XRTi1_12_3    ti1_12_2  ti1_12_3  VSS rppd w=0.515u l=1.68u b=0 m=2
XRTi1_12_4    ti1_12_3  ti1_12    VSS rppd w=0.515u l=1.68u b=0 m=2
XMTi1_12      ti1_12    T12_1     VSSI      VSS sg13_lv_nmos w=1.91u l=0.13u ng=1
XRTi2_12_1    I12       ti2_12_1  VSS rppd w=0.515u l=1.68u b=0 m=4
XRTi2_12_2    ti2_12_1  ti2_12_2  VSS rppd w=0.515u l=1.68u b=0 m=4
XRTi2_12_3    ti2_12_2  ti2_12_3  VSS rppd w=0.515u l=1.68u b=0 m=4
XRTi2_12_4    ti2_12_3  ti2_12    VSS rppd w=0.515u l=1.68u b=0 m=4
XMTi2_12      ti2_12    T12_2     VSSI      VSS sg13_lv_nmos w=3.82u l=0.13u ng=2
XRTi3_12_1    I12       ti3_12_1  VSS rppd w=0.515u l=1.68u b=0 m=8
XRTi3_12_2    ti3_12_1  ti3_12_2  VSS rppd w=0.515u l=1.68u b=0 m=8
XRTi3_12_3    ti3_12_2  ti3_12_3  VSS rppd w=0.515u l=1.68u b=0 m=8
XRTi3_12_4    ti3_12_3  ti3_12    VSS rppd w=0.515u l=1.68u b=0 m=8
XMTi3_12      ti3_12    T12_3     VSSI      VSS sg13_lv_nmos w=7.64u l=0.13u ng=4

* shunt leg at O12, every sub-leg at fy so a code keeps the cancellation
XRSo_12_1     O12       so_12_1   VSS rppd w=4.945u l=1.68u b=0 m=3
XRSo_12_2     so_12_1   so_12     VSS rppd w=4.945u l=1.68u b=0 m=3
XMSo_12       so_12     S12       VSSO      VSS sg13_lv_nmos w=54.01u l=0.13u ng=22
XRTo0_12_1    O12       to0_12_1  VSS rppd w=0.515u l=1.68u b=0
XRTo0_12_2    to0_12_1  to0_12_2  VSS rppd w=0.515u l=1.68u b=0
XRTo0_12_3    to0_12_2  to0_12_3  VSS rppd w=0.515u l=1.68u b=0
XRTo0_12_4    to0_12_3  to0_12    VSS rppd w=0.515u l=1.68u b=0
XMTo0_12      to0_12    T12_0     VSSO      VSS sg13_lv_nmos w=0.955u l=0.13u ng=1
XRTo1_12_1    O12       to1_12_1  VSS rppd w=0.515u l=1.68u b=0 m=2
XRTo1_12_2    to1_12_1  to1_12_2  VSS rppd w=0.515u l=1.68u b=0 m=2
XRTo1_12_3    to1_12_2  to1_12_3  VSS rppd w=0.515u l=1.68u b=0 m=2
XRTo1_12_4    to1_12_3  to1_12    VSS rppd w=0.515u l=1.68u b=0 m=2
XMTo1_12      to1_12    T12_1     VSSO      VSS sg13_lv_nmos w=1.91u l=0.13u ng=1
XRTo2_12_1    O12       to2_12_1  VSS rppd w=0.515u l=1.68u b=0 m=4
XRTo2_12_2    to2_12_1  to2_12_2  VSS rppd w=0.515u l=1.68u b=0 m=4
XRTo2_12_3    to2_12_2  to2_12_3  VSS rppd w=0.515u l=1.68u b=0 m=4
XRTo2_12_4    to2_12_3  to2_12    VSS rppd w=0.515u l=1.68u b=0 m=4
XMTo2_12      to2_12    T12_2     VSSO      VSS sg13_lv_nmos w=3.82u l=0.13u ng=2
XRTo3_12_1    O12       to3_12_1  VSS rppd w=0.515u l=1.68u b=0 m=8
XRTo3_12_2    to3_12_1  to3_12_2  VSS rppd w=0.515u l=1.68u b=0 m=8
XRTo3_12_3    to3_12_2  to3_12_3  VSS rppd w=0.515u l=1.68u b=0 m=8
XRTo3_12_4    to3_12_3  to3_12    VSS rppd w=0.515u l=1.68u b=0 m=8
XMTo3_12      to3_12    T12_3     VSSO      VSS sg13_lv_nmos w=7.64u l=0.13u ng=4

* ---------------------------------------------------------------------------
* -18 dB branch  f1 0.12, fy 0.1233, strips 1.685 um long
* ---------------------------------------------------------------------------

* series leg, M1 at f1, gate through rhigh to follow the channel at RF
XR1A_18       I18       ma_18     VSS rppd w=3.625u l=1.685u b=0 m=2
XM1_18        ma_18     g1_18     mb_18     VSS sg13_lv_nmos w=34.09u l=0.13u ng=14
XRG1_18       G18       g1_18     VSS rhigh w=0.5u l=31.94u b=0
XR1B_18       mb_18     O18       VSS rppd w=3.625u l=1.685u b=0 m=2

* shunt leg at I18, every sub-leg at fy so a code keeps the cancellation
XRSi_18_1     I18       si_18_1   VSS rppd w=4.825u l=1.685u b=0 m=4
XRSi_18_2     si_18_1   si_18     VSS rppd w=4.825u l=1.685u b=0 m=4
XMSi_18       si_18     S18       VSSI      VSS sg13_lv_nmos w=88.02u l=0.13u ng=36
XRTi0_18_1    I18       ti0_18_1  VSS rppd w=0.505u l=1.685u b=0
XRTi0_18_2    ti0_18_1  ti0_18_2  VSS rppd w=0.505u l=1.685u b=0
XRTi0_18_3    ti0_18_2  ti0_18_3  VSS rppd w=0.505u l=1.685u b=0
XRTi0_18_4    ti0_18_3  ti0_18    VSS rppd w=0.505u l=1.685u b=0
XMTi0_18      ti0_18    T18_0     VSSI      VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XRTi1_18_1    I18       ti1_18_1  VSS rppd w=0.505u l=1.685u b=0 m=2
XRTi1_18_2    ti1_18_1  ti1_18_2  VSS rppd w=0.505u l=1.685u b=0 m=2
XRTi1_18_3    ti1_18_2  ti1_18_3  VSS rppd w=0.505u l=1.685u b=0 m=2
XRTi1_18_4    ti1_18_3  ti1_18    VSS rppd w=0.505u l=1.685u b=0 m=2
XMTi1_18      ti1_18    T18_1     VSSI      VSS sg13_lv_nmos w=2.34u l=0.13u ng=1
XRTi2_18_1    I18       ti2_18_1  VSS rppd w=0.505u l=1.685u b=0 m=4
XRTi2_18_2    ti2_18_1  ti2_18_2  VSS rppd w=0.505u l=1.685u b=0 m=4
XRTi2_18_3    ti2_18_2  ti2_18_3  VSS rppd w=0.505u l=1.685u b=0 m=4
XRTi2_18_4    ti2_18_3  ti2_18    VSS rppd w=0.505u l=1.685u b=0 m=4
XMTi2_18      ti2_18    T18_2     VSSI      VSS sg13_lv_nmos w=4.68u l=0.13u ng=2
XRTi3_18_1    I18       ti3_18_1  VSS rppd w=0.505u l=1.685u b=0 m=8
XRTi3_18_2    ti3_18_1  ti3_18_2  VSS rppd w=0.505u l=1.685u b=0 m=8
XRTi3_18_3    ti3_18_2  ti3_18_3  VSS rppd w=0.505u l=1.685u b=0 m=8
XRTi3_18_4    ti3_18_3  ti3_18    VSS rppd w=0.505u l=1.685u b=0 m=8
XMTi3_18      ti3_18    T18_3     VSSI      VSS sg13_lv_nmos w=9.36u l=0.13u ng=4

* shunt leg at O18, every sub-leg at fy so a code keeps the cancellation
XRSo_18_1     O18       so_18_1   VSS rppd w=4.825u l=1.685u b=0 m=4
XRSo_18_2     so_18_1   so_18     VSS rppd w=4.825u l=1.685u b=0 m=4
XMSo_18       so_18     S18       VSSO      VSS sg13_lv_nmos w=88.02u l=0.13u ng=36
XRTo0_18_1    O18       to0_18_1  VSS rppd w=0.505u l=1.685u b=0
XRTo0_18_2    to0_18_1  to0_18_2  VSS rppd w=0.505u l=1.685u b=0
XRTo0_18_3    to0_18_2  to0_18_3  VSS rppd w=0.505u l=1.685u b=0
XRTo0_18_4    to0_18_3  to0_18    VSS rppd w=0.505u l=1.685u b=0
XMTo0_18      to0_18    T18_0     VSSO      VSS sg13_lv_nmos w=1.17u l=0.13u ng=1
XRTo1_18_1    O18       to1_18_1  VSS rppd w=0.505u l=1.685u b=0 m=2
XRTo1_18_2    to1_18_1  to1_18_2  VSS rppd w=0.505u l=1.685u b=0 m=2
XRTo1_18_3    to1_18_2  to1_18_3  VSS rppd w=0.505u l=1.685u b=0 m=2
XRTo1_18_4    to1_18_3  to1_18    VSS rppd w=0.505u l=1.685u b=0 m=2
XMTo1_18      to1_18    T18_1     VSSO      VSS sg13_lv_nmos w=2.34u l=0.13u ng=1
XRTo2_18_1    O18       to2_18_1  VSS rppd w=0.505u l=1.685u b=0 m=4
XRTo2_18_2    to2_18_1  to2_18_2  VSS rppd w=0.505u l=1.685u b=0 m=4
XRTo2_18_3    to2_18_2  to2_18_3  VSS rppd w=0.505u l=1.685u b=0 m=4
XRTo2_18_4    to2_18_3  to2_18    VSS rppd w=0.505u l=1.685u b=0 m=4
XMTo2_18      to2_18    T18_2     VSSO      VSS sg13_lv_nmos w=4.68u l=0.13u ng=2
XRTo3_18_1    O18       to3_18_1  VSS rppd w=0.505u l=1.685u b=0 m=8
XRTo3_18_2    to3_18_1  to3_18_2  VSS rppd w=0.505u l=1.685u b=0 m=8
XRTo3_18_3    to3_18_2  to3_18_3  VSS rppd w=0.505u l=1.685u b=0 m=8
XRTo3_18_4    to3_18_3  to3_18    VSS rppd w=0.505u l=1.685u b=0 m=8
XMTo3_18      to3_18    T18_3     VSSO      VSS sg13_lv_nmos w=9.36u l=0.13u ng=4

* ---------------------------------------------------------------------------
* -24 dB branch  f1 0.12, fy 0.1416, strips 1.685 um long
* ---------------------------------------------------------------------------

* series leg, M1 at f1, gate through rhigh to follow the channel at RF
XR1A_24       I24       ma_24     VSS rppd w=3.66u l=1.685u b=0
XM1_24        ma_24     g1_24     mb_24     VSS sg13_lv_nmos w=17.22u l=0.13u ng=7
XRG1_24       G24       g1_24     VSS rhigh w=0.5u l=63.32u b=0
XR1B_24       mb_24     O24       VSS rppd w=3.66u l=1.685u b=0

* shunt leg at I24, every sub-leg at fy so a code keeps the cancellation.
* fy is above the Pi's own 0.1316, so the shunt IM3 also cancels the selectors'.
XRSi_24_1     I24       si_24_1   VSS rppd w=4.58u l=1.685u b=0 m=5
XRSi_24_2     si_24_1   si_24     VSS rppd w=4.58u l=1.685u b=0 m=5
XMSi_24       si_24     S24       VSSI      VSS sg13_lv_nmos w=89.1u l=0.13u ng=36
XRTi0_24_1    I24       ti0_24_1  VSS rppd w=0.515u l=1.685u b=0
XRTi0_24_2    ti0_24_1  ti0_24_2  VSS rppd w=0.515u l=1.685u b=0
XRTi0_24_3    ti0_24_2  ti0_24_3  VSS rppd w=0.515u l=1.685u b=0
XRTi0_24_4    ti0_24_3  ti0_24    VSS rppd w=0.515u l=1.685u b=0
XMTi0_24      ti0_24    T24_0     VSSI      VSS sg13_lv_nmos w=1.025u l=0.13u ng=1
XRTi1_24_1    I24       ti1_24_1  VSS rppd w=0.515u l=1.685u b=0 m=2
XRTi1_24_2    ti1_24_1  ti1_24_2  VSS rppd w=0.515u l=1.685u b=0 m=2
XRTi1_24_3    ti1_24_2  ti1_24_3  VSS rppd w=0.515u l=1.685u b=0 m=2
XRTi1_24_4    ti1_24_3  ti1_24    VSS rppd w=0.515u l=1.685u b=0 m=2
XMTi1_24      ti1_24    T24_1     VSSI      VSS sg13_lv_nmos w=2.05u l=0.13u ng=1
XRTi2_24_1    I24       ti2_24_1  VSS rppd w=0.515u l=1.685u b=0 m=4
XRTi2_24_2    ti2_24_1  ti2_24_2  VSS rppd w=0.515u l=1.685u b=0 m=4
XRTi2_24_3    ti2_24_2  ti2_24_3  VSS rppd w=0.515u l=1.685u b=0 m=4
XRTi2_24_4    ti2_24_3  ti2_24    VSS rppd w=0.515u l=1.685u b=0 m=4
XMTi2_24      ti2_24    T24_2     VSSI      VSS sg13_lv_nmos w=4.1u l=0.13u ng=2
XRTi3_24_1    I24       ti3_24_1  VSS rppd w=0.515u l=1.685u b=0 m=8
XRTi3_24_2    ti3_24_1  ti3_24_2  VSS rppd w=0.515u l=1.685u b=0 m=8
XRTi3_24_3    ti3_24_2  ti3_24_3  VSS rppd w=0.515u l=1.685u b=0 m=8
XRTi3_24_4    ti3_24_3  ti3_24    VSS rppd w=0.515u l=1.685u b=0 m=8
XMTi3_24      ti3_24    T24_3     VSSI      VSS sg13_lv_nmos w=8.2u l=0.13u ng=4

* shunt leg at O24, every sub-leg at fy so a code keeps the cancellation
XRSo_24_1     O24       so_24_1   VSS rppd w=4.58u l=1.685u b=0 m=5
XRSo_24_2     so_24_1   so_24     VSS rppd w=4.58u l=1.685u b=0 m=5
XMSo_24       so_24     S24       VSSO      VSS sg13_lv_nmos w=89.1u l=0.13u ng=36
XRTo0_24_1    O24       to0_24_1  VSS rppd w=0.515u l=1.685u b=0
XRTo0_24_2    to0_24_1  to0_24_2  VSS rppd w=0.515u l=1.685u b=0
XRTo0_24_3    to0_24_2  to0_24_3  VSS rppd w=0.515u l=1.685u b=0
XRTo0_24_4    to0_24_3  to0_24    VSS rppd w=0.515u l=1.685u b=0
XMTo0_24      to0_24    T24_0     VSSO      VSS sg13_lv_nmos w=1.025u l=0.13u ng=1
XRTo1_24_1    O24       to1_24_1  VSS rppd w=0.515u l=1.685u b=0 m=2
XRTo1_24_2    to1_24_1  to1_24_2  VSS rppd w=0.515u l=1.685u b=0 m=2
XRTo1_24_3    to1_24_2  to1_24_3  VSS rppd w=0.515u l=1.685u b=0 m=2
XRTo1_24_4    to1_24_3  to1_24    VSS rppd w=0.515u l=1.685u b=0 m=2
XMTo1_24      to1_24    T24_1     VSSO      VSS sg13_lv_nmos w=2.05u l=0.13u ng=1
XRTo2_24_1    O24       to2_24_1  VSS rppd w=0.515u l=1.685u b=0 m=4
XRTo2_24_2    to2_24_1  to2_24_2  VSS rppd w=0.515u l=1.685u b=0 m=4
XRTo2_24_3    to2_24_2  to2_24_3  VSS rppd w=0.515u l=1.685u b=0 m=4
XRTo2_24_4    to2_24_3  to2_24    VSS rppd w=0.515u l=1.685u b=0 m=4
XMTo2_24      to2_24    T24_2     VSSO      VSS sg13_lv_nmos w=4.1u l=0.13u ng=2
XRTo3_24_1    O24       to3_24_1  VSS rppd w=0.515u l=1.685u b=0 m=8
XRTo3_24_2    to3_24_1  to3_24_2  VSS rppd w=0.515u l=1.685u b=0 m=8
XRTo3_24_3    to3_24_2  to3_24_3  VSS rppd w=0.515u l=1.685u b=0 m=8
XRTo3_24_4    to3_24_3  to3_24    VSS rppd w=0.515u l=1.685u b=0 m=8
XMTo3_24      to3_24    T24_3     VSSO      VSS sg13_lv_nmos w=8.2u l=0.13u ng=4

.ends att_core
