* ---------------------------------------------------------------------------
* gate_drv.spice  two-inverter CMOS gate buffer
* ---------------------------------------------------------------------------
* Drives one switch gate net: a series gate through its own rhigh, or a
* shunt or trim gate directly. The largest direct load is S24, the two main
* shunt switches of the -24 dB branch, 191.5 um of gate or about 325 fF.
* Into it the buffer gives a 10-90 % edge of 0.46 ns rising and 0.38 ns
* falling at tt, 0.64 and 0.56 ns at ss, 85 C, 1.08 V (buffer alone, driven
* through 2 kohm with 100 ps edges). The edge only has to beat the 6 ns
* series gate decay.

.subckt gate_drv IN OUT VDD VSS

* input inverter, near minimum to keep the decoder's load light
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* output inverter, about 4x
XMP2 OUT MID VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMN2 OUT MID VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=2

.ends gate_drv
