# ---------------------------------------------------------------------------
# eldstep_dec.sdc  Timing constraints of the step decoder
# ---------------------------------------------------------------------------

# ---- clock ----
# The flow reads the period from the clk_period line for synthesis.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- port budgets ----
# The code, rst_n and the trim inputs come from registers on clk in the
# transceiver's control logic, which keep 40 % of the period for their own
# clock-to-output and route (at least 0.5 ns). The enables reach the gate
# buffers within 40 % of the period, so that a combinational trim path still
# has 20 % of the period to itself.
set inputs  [get_ports {code[*] rst_n trim6[*] trim12[*] trim18[*] trim24[*]}]
set outputs [get_ports {en[*] sh[*] tg6[*] tg12[*] tg18[*] tg24[*]}]

set_input_delay  -clock clk -max [expr {0.40 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.50                        $inputs
set_output_delay -clock clk -max [expr {0.40 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                         $outputs

# ---- drive and load ----
# Each enable drives one gate buffer input inverter (about 3 fF) and its
# route to the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs
