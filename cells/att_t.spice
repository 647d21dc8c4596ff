* ---------------------------------------------------------------------------
* att_t.spice  Through path and T branches with trim banks
* ---------------------------------------------------------------------------
* Sizes follow doc/sizing_t_table.txt at tt. All strips of a branch share one
* length, so that the ends' own temperature coefficient leaves its ratios
* alone. An off branch keeps its shunt leg on and its trim code, which holds
* its middle node at VSS, and its M1 and M2 then load only their own port.
* Every series gate floats through its own rhigh, Rg Cg = 6 ns on its width.

.subckt att_t RFIN RFOUT G0 G3 G6 G9 G12 G15 G18 G21 S0 S3 S6 S9 S12 S15 S18 S21
+ T3_0 T3_1 T3_2 T3_3 T6_0 T6_1 T6_2 T6_3 T9_0 T9_1 T9_2 T9_3 T12_0 T12_1
+ T12_2 T12_3 T15_0 T15_1 T15_2 T15_3 T18_0 T18_1 T18_2 T18_3 T21_0 T21_1 T21_2 T21_3 VSS

* ---------------------------------------------------------------------------
* Through path
* ---------------------------------------------------------------------------

* M0a and M0b, 4.49 ohm each: wider would cost return loss at 2.5 GHz
XM0A          RFIN      g0a       p0        VSS sg13_lv_nmos w=145u l=0.13u ng=58
XRG0A         G0        g0a       VSS rhigh w=0.5u l=7.43u b=0
XM0B          RFOUT     g0b       p0        VSS sg13_lv_nmos w=145u l=0.13u ng=58
XRG0B         G0        g0b       VSS rhigh w=0.5u l=7.43u b=0

* M0s grounds p0 while the path is off, so that the two off drains do not
* couple RFIN to RFOUT (20 fF would leak 15 dB under the 21 dB state)
XM0S          p0        S0        VSS       VSS sg13_lv_nmos w=20u l=0.13u ng=8

* ---------------------------------------------------------------------------
* 3 dB branch  f1 0.7, f2 0.565, fy 0.2450, strips 1.155 um long
* ---------------------------------------------------------------------------

* series leg in, 10.62 ohm: M1 takes most of the leg, to keep RFIN light
XM1_3         RFIN      g1_3      m1_3      VSS sg13_lv_nmos w=87.48u l=0.13u ng=36
XRG1_3        G3        g1_3      VSS rhigh w=0.5u l=12.39u b=0
XR1A_3        m1_3      mid_3     VSS rppd w=4.835u l=1.155u b=0 m=24

* series leg out, 10.62 ohm: M2 at the share that nulls the step's drift
XR1B_3        mid_3     m2_3      VSS rppd w=4.71u l=1.155u b=0 m=17
XM2_3         RFOUT     g2_3      m2_3      VSS sg13_lv_nmos w=108.46u l=0.13u ng=44
XRG2_3        G3        g2_3      VSS rhigh w=0.5u l=9.97u b=0

* shunt leg, 112.41 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_3_1       mid_3     r3_3_1    VSS rppd w=3.97u l=1.155u b=0 m=2
XR3_3_2       r3_3_1    r3_3_2    VSS rppd w=3.97u l=1.155u b=0 m=2
XR3_3_3       r3_3_2    r3_3      VSS rppd w=3.97u l=1.155u b=0 m=2
XM3_3         r3_3      S3        VSS       VSS sg13_lv_nmos w=14.37u l=0.13u ng=6

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT3_0_1      mid_3     rt3_0_1   VSS rppd w=0.63u l=1.155u b=0
XRT3_0_2      rt3_0_1   rt3_0_2   VSS rppd w=0.63u l=1.155u b=0
XRT3_0_3      rt3_0_2   td3_0     VSS rppd w=0.63u l=1.155u b=0
XMT3_0        td3_0     T3_0      VSS       VSS sg13_lv_nmos w=1.155u l=0.13u ng=1
XRT3_1_1      mid_3     rt3_1_1   VSS rppd w=0.63u l=1.155u b=0 m=2
XRT3_1_2      rt3_1_1   rt3_1_2   VSS rppd w=0.63u l=1.155u b=0 m=2
XRT3_1_3      rt3_1_2   td3_1     VSS rppd w=0.63u l=1.155u b=0 m=2
XMT3_1        td3_1     T3_1      VSS       VSS sg13_lv_nmos w=2.315u l=0.13u ng=1
XRT3_2_1      mid_3     rt3_2_1   VSS rppd w=0.63u l=1.155u b=0 m=4
XRT3_2_2      rt3_2_1   rt3_2_2   VSS rppd w=0.63u l=1.155u b=0 m=4
XRT3_2_3      rt3_2_2   td3_2     VSS rppd w=0.63u l=1.155u b=0 m=4
XMT3_2        td3_2     T3_2      VSS       VSS sg13_lv_nmos w=4.63u l=0.13u ng=2
XRT3_3_1      mid_3     rt3_3_1   VSS rppd w=0.63u l=1.155u b=0 m=8
XRT3_3_2      rt3_3_1   rt3_3_2   VSS rppd w=0.63u l=1.155u b=0 m=8
XRT3_3_3      rt3_3_2   td3_3     VSS rppd w=0.63u l=1.155u b=0 m=8
XMT3_3        td3_3     T3_3      VSS       VSS sg13_lv_nmos w=9.26u l=0.13u ng=4

* ---------------------------------------------------------------------------
* 6 dB branch  f1 0.8, f2 0.543, fy 0.4487, strips 1.155 um long
* ---------------------------------------------------------------------------

* series leg in, 18.50 ohm: M1 takes most of the leg, to keep RFIN light
XM1_6         RFIN      g1_6      m1_6      VSS sg13_lv_nmos w=43.92u l=0.13u ng=18
XRG1_6        G6        g1_6      VSS rhigh w=0.5u l=24.77u b=0
XR1A_6        m1_6      mid_6     VSS rppd w=4.755u l=1.155u b=0 m=21

* series leg out, 18.50 ohm: M2 at the share that nulls the step's drift
XR1B_6        mid_6     m2_6      VSS rppd w=4.855u l=1.155u b=0 m=9
XM2_6         RFOUT     g2_6      m2_6      VSS sg13_lv_nmos w=64.87u l=0.13u ng=26
XRG2_6        G6        g2_6      VSS rhigh w=0.5u l=16.74u b=0

* shunt leg, 58.33 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_6_1       mid_6     r3_6_1    VSS rppd w=4.455u l=1.155u b=0 m=6
XR3_6_2       r3_6_1    r3_6_2    VSS rppd w=4.455u l=1.155u b=0 m=6
XR3_6_3       r3_6_2    r3_6      VSS rppd w=4.455u l=1.155u b=0 m=6
XM3_6         r3_6      S6        VSS       VSS sg13_lv_nmos w=19.24u l=0.13u ng=8

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT6_0_1      mid_6     rt6_0_1   VSS rppd w=0.96u l=1.155u b=0
XRT6_0_2      rt6_0_1   rt6_0_2   VSS rppd w=0.96u l=1.155u b=0
XRT6_0_3      rt6_0_2   td6_0     VSS rppd w=0.96u l=1.155u b=0
XMT6_0        td6_0     T6_0      VSS       VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XRT6_1_1      mid_6     rt6_1_1   VSS rppd w=0.96u l=1.155u b=0 m=2
XRT6_1_2      rt6_1_1   rt6_1_2   VSS rppd w=0.96u l=1.155u b=0 m=2
XRT6_1_3      rt6_1_2   td6_1     VSS rppd w=0.96u l=1.155u b=0 m=2
XMT6_1        td6_1     T6_1      VSS       VSS sg13_lv_nmos w=1.395u l=0.13u ng=1
XRT6_2_1      mid_6     rt6_2_1   VSS rppd w=0.96u l=1.155u b=0 m=4
XRT6_2_2      rt6_2_1   rt6_2_2   VSS rppd w=0.96u l=1.155u b=0 m=4
XRT6_2_3      rt6_2_2   td6_2     VSS rppd w=0.96u l=1.155u b=0 m=4
XMT6_2        td6_2     T6_2      VSS       VSS sg13_lv_nmos w=2.79u l=0.13u ng=2
XRT6_3_1      mid_6     rt6_3_1   VSS rppd w=0.96u l=1.155u b=0 m=8
XRT6_3_2      rt6_3_1   rt6_3_2   VSS rppd w=0.96u l=1.155u b=0 m=8
XRT6_3_3      rt6_3_2   td6_3     VSS rppd w=0.96u l=1.155u b=0 m=8
XMT6_3        td6_3     T6_3      VSS       VSS sg13_lv_nmos w=5.595u l=0.13u ng=3

* ---------------------------------------------------------------------------
* 9 dB branch  f1 0.8, f2 0.858, fy 0.6673, strips 1.155 um long
* ---------------------------------------------------------------------------

* series leg in, 25.44 ohm: M1 takes most of the leg, to keep RFIN light
XM1_9         RFIN      g1_9      m1_9      VSS sg13_lv_nmos w=31.98u l=0.13u ng=13
XRG1_9        G9        g1_9      VSS rhigh w=0.5u l=34.05u b=0
XR1A_9        m1_9      mid_9     VSS rppd w=4.845u l=1.155u b=0 m=15

* series leg out, 25.44 ohm: M2 at the share that nulls the step's drift
XR1B_9        mid_9     m2_9      VSS rppd w=4.88u l=1.155u b=0 m=21
XM2_9         RFOUT     g2_9      m2_9      VSS sg13_lv_nmos w=29.82u l=0.13u ng=12
XRG2_9        G9        g2_9      VSS rhigh w=0.5u l=36.53u b=0

* shunt leg, 36.42 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_9         mid_9     r3_9      VSS rppd w=4.25u l=1.155u b=0 m=6
XM3_9         r3_9      S9        VSS       VSS sg13_lv_nmos w=22.365u l=0.13u ng=9

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT9_0_1      mid_9     rt9_0_1   VSS rppd w=1.865u l=1.155u b=0
XRT9_0_2      rt9_0_1   rt9_0_2   VSS rppd w=1.865u l=1.155u b=0
XRT9_0_3      rt9_0_2   td9_0     VSS rppd w=1.865u l=1.155u b=0
XMT9_0        td9_0     T9_0      VSS       VSS sg13_lv_nmos w=0.545u l=0.13u ng=1
XRT9_1_1      mid_9     rt9_1_1   VSS rppd w=1.865u l=1.155u b=0 m=2
XRT9_1_2      rt9_1_1   rt9_1_2   VSS rppd w=1.865u l=1.155u b=0 m=2
XRT9_1_3      rt9_1_2   td9_1     VSS rppd w=1.865u l=1.155u b=0 m=2
XMT9_1        td9_1     T9_1      VSS       VSS sg13_lv_nmos w=1.095u l=0.13u ng=1
XRT9_2_1      mid_9     rt9_2_1   VSS rppd w=1.865u l=1.155u b=0 m=4
XRT9_2_2      rt9_2_1   rt9_2_2   VSS rppd w=1.865u l=1.155u b=0 m=4
XRT9_2_3      rt9_2_2   td9_2     VSS rppd w=1.865u l=1.155u b=0 m=4
XMT9_2        td9_2     T9_2      VSS       VSS sg13_lv_nmos w=2.19u l=0.13u ng=1
XRT9_3_1      mid_9     rt9_3_1   VSS rppd w=1.865u l=1.155u b=0 m=8
XRT9_3_2      rt9_3_1   rt9_3_2   VSS rppd w=1.865u l=1.155u b=0 m=8
XRT9_3_3      rt9_3_2   td9_3     VSS rppd w=1.865u l=1.155u b=0 m=8
XMT9_3        td9_3     T9_3      VSS       VSS sg13_lv_nmos w=4.38u l=0.13u ng=2

* ---------------------------------------------------------------------------
* 12 dB branch  f1 0.37, f2 0.858, fy 0.4824, strips 1.265 um long
* ---------------------------------------------------------------------------

* series leg in, 31.27 ohm: M1 widened, so that M2 can follow the through path's drift
XM1_12        RFIN      g1_12     m1_12     VSS sg13_lv_nmos w=56.235u l=0.13u ng=23
XRG1_12       G12       g1_12     VSS rhigh w=0.5u l=19.32u b=0
XR1A_12       m1_12     mid_12    VSS rppd w=4.04u l=1.265u b=0 m=5

* series leg out, 31.27 ohm: M2 at the share that nulls the step's drift
XR1B_12       mid_12    m2_12     VSS rppd w=4.985u l=1.265u b=0 m=18
XM2_12        RFOUT     g2_12     m2_12     VSS sg13_lv_nmos w=24.25u l=0.13u ng=10
XRG2_12       G12       g2_12     VSS rhigh w=0.5u l=44.94u b=0

* shunt leg, 24.34 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_12        mid_12    r3_12     VSS rppd w=4.565u l=1.265u b=0 m=6
XM3_12        r3_12     S12       VSS       VSS sg13_lv_nmos w=48u l=0.13u ng=20

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT12_0_1     mid_12    rt12_0_1  VSS rppd w=1.57u l=1.265u b=0
XRT12_0_2     rt12_0_1  rt12_0_2  VSS rppd w=1.57u l=1.265u b=0
XRT12_0_3     rt12_0_2  td12_0    VSS rppd w=1.57u l=1.265u b=0
XMT12_0       td12_0    T12_0     VSS       VSS sg13_lv_nmos w=0.92u l=0.13u ng=1
XRT12_1_1     mid_12    rt12_1_1  VSS rppd w=1.57u l=1.265u b=0 m=2
XRT12_1_2     rt12_1_1  rt12_1_2  VSS rppd w=1.57u l=1.265u b=0 m=2
XRT12_1_3     rt12_1_2  td12_1    VSS rppd w=1.57u l=1.265u b=0 m=2
XMT12_1       td12_1    T12_1     VSS       VSS sg13_lv_nmos w=1.84u l=0.13u ng=1
XRT12_2_1     mid_12    rt12_2_1  VSS rppd w=1.57u l=1.265u b=0 m=4
XRT12_2_2     rt12_2_1  rt12_2_2  VSS rppd w=1.57u l=1.265u b=0 m=4
XRT12_2_3     rt12_2_2  td12_2    VSS rppd w=1.57u l=1.265u b=0 m=4
XMT12_2       td12_2    T12_2     VSS       VSS sg13_lv_nmos w=3.68u l=0.13u ng=2
XRT12_3_1     mid_12    rt12_3_1  VSS rppd w=1.57u l=1.265u b=0 m=8
XRT12_3_2     rt12_3_1  rt12_3_2  VSS rppd w=1.57u l=1.265u b=0 m=8
XRT12_3_3     rt12_3_2  td12_3    VSS rppd w=1.57u l=1.265u b=0 m=8
XMT12_3       td12_3    T12_3     VSS       VSS sg13_lv_nmos w=7.365u l=0.13u ng=3

* ---------------------------------------------------------------------------
* 15 dB branch  f1 0.35, f2 0.900, fy 0.5804, strips 0.82 um long
* ---------------------------------------------------------------------------

* series leg in, 35.97 ohm: M1 widened, so that M2 can follow the through path's drift
XM1_15        RFIN      g1_15     m1_15     VSS sg13_lv_nmos w=51.66u l=0.13u ng=21
XRG1_15       G15       g1_15     VSS rhigh w=0.5u l=21.04u b=0
XR1A_15_1     m1_15     r1a_15_1  VSS rppd w=4.835u l=0.82u b=0 m=5
XR1A_15_2     r1a_15_1  mid_15    VSS rppd w=4.835u l=0.82u b=0 m=5

* series leg out, 35.97 ohm: M2 at 0.9 of its leg, short of a drift null
XR1B_15       mid_15    m2_15     VSS rppd w=4.91u l=0.82u b=0 m=16
XM2_15        RFOUT     g2_15     m2_15     VSS sg13_lv_nmos w=20.07u l=0.13u ng=9
XRG2_15       G15       g2_15     VSS rhigh w=0.5u l=54.32u b=0

* shunt leg, 16.77 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_15        mid_15    r3_15     VSS rppd w=4.44u l=0.82u b=0 m=8
XM3_15        r3_15     S15       VSS       VSS sg13_lv_nmos w=59.16u l=0.13u ng=24

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT15_0_1     mid_15    rt15_0_1  VSS rppd w=2.32u l=0.82u b=0
XRT15_0_2     rt15_0_1  rt15_0_2  VSS rppd w=2.32u l=0.82u b=0
XRT15_0_3     rt15_0_2  rt15_0_3  VSS rppd w=2.32u l=0.82u b=0
XRT15_0_4     rt15_0_3  td15_0    VSS rppd w=2.32u l=0.82u b=0
XMT15_0       td15_0    T15_0     VSS       VSS sg13_lv_nmos w=0.965u l=0.13u ng=1
XRT15_1_1     mid_15    rt15_1_1  VSS rppd w=2.32u l=0.82u b=0 m=2
XRT15_1_2     rt15_1_1  rt15_1_2  VSS rppd w=2.32u l=0.82u b=0 m=2
XRT15_1_3     rt15_1_2  rt15_1_3  VSS rppd w=2.32u l=0.82u b=0 m=2
XRT15_1_4     rt15_1_3  td15_1    VSS rppd w=2.32u l=0.82u b=0 m=2
XMT15_1       td15_1    T15_1     VSS       VSS sg13_lv_nmos w=1.935u l=0.13u ng=1
XRT15_2_1     mid_15    rt15_2_1  VSS rppd w=2.32u l=0.82u b=0 m=4
XRT15_2_2     rt15_2_1  rt15_2_2  VSS rppd w=2.32u l=0.82u b=0 m=4
XRT15_2_3     rt15_2_2  rt15_2_3  VSS rppd w=2.32u l=0.82u b=0 m=4
XRT15_2_4     rt15_2_3  td15_2    VSS rppd w=2.32u l=0.82u b=0 m=4
XMT15_2       td15_2    T15_2     VSS       VSS sg13_lv_nmos w=3.87u l=0.13u ng=2
XRT15_3_1     mid_15    rt15_3_1  VSS rppd w=2.32u l=0.82u b=0 m=8
XRT15_3_2     rt15_3_1  rt15_3_2  VSS rppd w=2.32u l=0.82u b=0 m=8
XRT15_3_3     rt15_3_2  rt15_3_3  VSS rppd w=2.32u l=0.82u b=0 m=8
XRT15_3_4     rt15_3_3  td15_3    VSS rppd w=2.32u l=0.82u b=0 m=8
XMT15_3       td15_3    T15_3     VSS       VSS sg13_lv_nmos w=7.74u l=0.13u ng=4

* ---------------------------------------------------------------------------
* 18 dB branch  f1 0.22, f2 0.900, fy 0.5229, strips 1.04 um long
* ---------------------------------------------------------------------------

* series leg in, 39.64 ohm: M1 widened, so that M2 can follow the through path's drift
XM1_18        RFIN      g1_18     m1_18     VSS sg13_lv_nmos w=74.55u l=0.13u ng=30
XRG1_18       G18       g1_18     VSS rhigh w=0.5u l=14.55u b=0
XR1A_18_1     m1_18     r1a_18_1  VSS rppd w=4.395u l=1.04u b=0 m=5
XR1A_18_2     r1a_18_1  mid_18    VSS rppd w=4.395u l=1.04u b=0 m=5

* series leg out, 39.64 ohm: M2 at 0.9 of its leg, short of a drift null
XR1B_18       mid_18    m2_18     VSS rppd w=4.76u l=1.04u b=0 m=18
XM2_18        RFOUT     g2_18     m2_18     VSS sg13_lv_nmos w=18.24u l=0.13u ng=8
XRG2_18       G18       g2_18     VSS rhigh w=0.5u l=59.78u b=0

* shunt leg, 11.71 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_18        mid_18    r3_18     VSS rppd w=4.95u l=1.04u b=0 m=11
XM3_18        r3_18     S18       VSS       VSS sg13_lv_nmos w=95.16u l=0.13u ng=39

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT18_0_1     mid_18    rt18_0_1  VSS rppd w=2.39u l=1.04u b=0
XRT18_0_2     rt18_0_1  rt18_0_2  VSS rppd w=2.39u l=1.04u b=0
XRT18_0_3     rt18_0_2  td18_0    VSS rppd w=2.39u l=1.04u b=0
XMT18_0       td18_0    T18_0     VSS       VSS sg13_lv_nmos w=1.395u l=0.13u ng=1
XRT18_1_1     mid_18    rt18_1_1  VSS rppd w=2.39u l=1.04u b=0 m=2
XRT18_1_2     rt18_1_1  rt18_1_2  VSS rppd w=2.39u l=1.04u b=0 m=2
XRT18_1_3     rt18_1_2  td18_1    VSS rppd w=2.39u l=1.04u b=0 m=2
XMT18_1       td18_1    T18_1     VSS       VSS sg13_lv_nmos w=2.79u l=0.13u ng=2
XRT18_2_1     mid_18    rt18_2_1  VSS rppd w=2.39u l=1.04u b=0 m=4
XRT18_2_2     rt18_2_1  rt18_2_2  VSS rppd w=2.39u l=1.04u b=0 m=4
XRT18_2_3     rt18_2_2  td18_2    VSS rppd w=2.39u l=1.04u b=0 m=4
XMT18_2       td18_2    T18_2     VSS       VSS sg13_lv_nmos w=5.58u l=0.13u ng=3
XRT18_3_1     mid_18    rt18_3_1  VSS rppd w=2.39u l=1.04u b=0 m=8
XRT18_3_2     rt18_3_1  rt18_3_2  VSS rppd w=2.39u l=1.04u b=0 m=8
XRT18_3_3     rt18_3_2  td18_3    VSS rppd w=2.39u l=1.04u b=0 m=8
XMT18_3       td18_3    T18_3     VSS       VSS sg13_lv_nmos w=11.15u l=0.13u ng=5

* ---------------------------------------------------------------------------
* 21 dB branch  f1 0.11, f2 0.900, fy 0.4553, strips 1.04 um long
* ---------------------------------------------------------------------------

* series leg in, 42.44 ohm: M1 widened, so that M2 can follow the through path's drift
XM1_21        RFIN      g1_21     m1_21     VSS sg13_lv_nmos w=139.44u l=0.13u ng=56
XRG1_21       G21       g1_21     VSS rhigh w=0.5u l=7.73u b=0
XR1A_21_1     m1_21     r1a_21_1  VSS rppd w=4.495u l=1.04u b=0 m=6
XR1A_21_2     r1a_21_1  r1a_21_2  VSS rppd w=4.495u l=1.04u b=0 m=6
XR1A_21_3     r1a_21_2  mid_21    VSS rppd w=4.495u l=1.04u b=0 m=6

* series leg out, 42.44 ohm: M2 at 0.9 of its leg, short of a drift null
XR1B_21       mid_21    m2_21     VSS rppd w=4.71u l=1.04u b=0 m=17
XM2_21        RFOUT     g2_21     m2_21     VSS sg13_lv_nmos w=17.045u l=0.13u ng=7
XRG2_21       G21       g2_21     VSS rhigh w=0.5u l=63.97u b=0

* shunt leg, 8.23 ohm at code 8: M3 at fy cancels the IM3 of M1 and M2
XR3_21        mid_21    r3_21     VSS rppd w=4.88u l=1.04u b=0 m=14
XM3_21        r3_21     S21       VSS       VSS sg13_lv_nmos w=156.555u l=0.13u ng=63

* trim sub-leg k is 2^k units at fy, so a code keeps the cancellation.
* Code 8 is nominal, one LSB is 0.098 dB at most.
XRT21_0_1     mid_21    rt21_0_1  VSS rppd w=2.78u l=1.04u b=0
XRT21_0_2     rt21_0_1  rt21_0_2  VSS rppd w=2.78u l=1.04u b=0
XRT21_0_3     rt21_0_2  td21_0    VSS rppd w=2.78u l=1.04u b=0
XMT21_0       td21_0    T21_0     VSS       VSS sg13_lv_nmos w=2.125u l=0.13u ng=1
XRT21_1_1     mid_21    rt21_1_1  VSS rppd w=2.78u l=1.04u b=0 m=2
XRT21_1_2     rt21_1_1  rt21_1_2  VSS rppd w=2.78u l=1.04u b=0 m=2
XRT21_1_3     rt21_1_2  td21_1    VSS rppd w=2.78u l=1.04u b=0 m=2
XMT21_1       td21_1    T21_1     VSS       VSS sg13_lv_nmos w=4.25u l=0.13u ng=2
XRT21_2_1     mid_21    rt21_2_1  VSS rppd w=2.78u l=1.04u b=0 m=4
XRT21_2_2     rt21_2_1  rt21_2_2  VSS rppd w=2.78u l=1.04u b=0 m=4
XRT21_2_3     rt21_2_2  td21_2    VSS rppd w=2.78u l=1.04u b=0 m=4
XMT21_2       td21_2    T21_2     VSS       VSS sg13_lv_nmos w=8.5u l=0.13u ng=4
XRT21_3_1     mid_21    rt21_3_1  VSS rppd w=2.78u l=1.04u b=0 m=8
XRT21_3_2     rt21_3_1  rt21_3_2  VSS rppd w=2.78u l=1.04u b=0 m=8
XRT21_3_3     rt21_3_2  td21_3    VSS rppd w=2.78u l=1.04u b=0 m=8
XMT21_3       td21_3    T21_3     VSS       VSS sg13_lv_nmos w=17.01u l=0.13u ng=7

.ends att_t
