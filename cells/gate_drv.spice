* ---------------------------------------------------------------------------
* gate_drv.spice  two-inverter CMOS gate buffer
* ---------------------------------------------------------------------------
* Drives one switch gate net: a series gate through its own rhigh, or a
* shunt or trim gate directly. The largest direct load is a -24 dB shunt
* main switch; its gate edge only has to beat the 6 ns series gate decay.

.subckt gate_drv IN OUT VDD VSS

* input inverter, near minimum to keep the decoder's load light
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* output inverter, about 4x, so a 100 fF gate switches in under 0.1 ns
XMP2 OUT MID VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMN2 OUT MID VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=2

.ends gate_drv
