# ---------------------------------------------------------------------------
# eldstep_t_dec.sdc  Timing constraints of the T decoder
# ---------------------------------------------------------------------------

# ---- clock ----
# The flow reads the period from the clk_period line for synthesis.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- port budgets ----
# The same budgets as the Pi decoder: 40 % of the period for the control
# logic ahead of the inputs and for the route to the gate buffers.
set inputs  [get_ports {code[*] rst_n trim3[*] trim6[*] trim9[*] trim12[*] trim15[*] trim18[*] trim21[*]}]
set outputs [get_ports {en[*] sh[*] tg3[*] tg6[*] tg9[*] tg12[*] tg15[*] tg18[*] tg21[*]}]

set_input_delay  -clock clk -max [expr {0.40 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.50                        $inputs
set_output_delay -clock clk -max [expr {0.40 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                         $outputs

# ---- drive and load ----
# Each enable drives one gate buffer input inverter (about 3 fF) and its
# route to the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs
