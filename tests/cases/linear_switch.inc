* ---------------------------------------------------------------------------
* linear_switch.inc  Linear stand-ins for the kit's low-voltage MOSFETs
* ---------------------------------------------------------------------------
* Each switch is a resistor of its on-resistance at tt (621 ohm.um for
* nmos), gated by its gate level against vdd/2. The gate term is saturated
* to 1e-26 at a full logic level, so the channel adds nothing beyond
* rounding. Linear gate and junction capacitances keep the series gates'
* bootstrap and the start-up transient of the real netlist. ROFF keeps an
* off channel from leaving a node without a DC path at the operating point.

.param ron_nmos_um=621 ron_pmos_um=1550 gate_edge=0.02
.param cgate_um=1f cjunction_um=0.5f roff=1e12

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
BCH d s i = v(d,s) * {w * 1e6 / ron_nmos_um} * (0.5 + 0.5 * tanh((v(g,b) - vdd / 2) / gate_edge))
ROFF d s {roff}
CGD g d {cgate_um * w * 1e6}
CGS g s {cgate_um * w * 1e6}
CDB d b {cjunction_um * w * 1e6}
CSB s b {cjunction_um * w * 1e6}
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
BCH d s i = v(d,s) * {w * 1e6 / ron_pmos_um} * (0.5 + 0.5 * tanh((v(b,g) - vdd / 2) / gate_edge))
ROFF d s {roff}
CGD g d {cgate_um * w * 1e6}
CGS g s {cgate_um * w * 1e6}
CDB d b {cjunction_um * w * 1e6}
CSB s b {cjunction_um * w * 1e6}
.ends sg13_lv_pmos
