# ---------------------------------------------------------------------------
# slack.tcl  Derated slack and clock path of the routed decoder
# ---------------------------------------------------------------------------

set here     [file dirname [file normalize [info script]]]
set results  $::env(FLOW_RESULTS)
set reports  $::env(FLOW_REPORTS)
set sdc      $here/eldstep_dec.sdc
if {[info exists ::env(FLOW_SDC)]} {
    set sdc $::env(FLOW_SDC)
}
set library  $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set derate   0.05

source $here/clock_gate_path.tcl

# ---- corners and routed design ----
define_corners slow fast
read_liberty -corner slow $library/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $library/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---- on-chip variation ----
foreach type {-cell_delay -net_delay} {
    set_timing_derate -early $type [expr {1.0 - $derate}]
    set_timing_derate -late  $type [expr {1.0 + $derate}]
}
write_sdc -no_timestamp $reports/derated.sdc

# ---- units and constraints ----
sta::redirect_file_begin $reports/units.rpt
report_units
sta::redirect_file_end
check_setup -verbose > $reports/check_setup.rpt

# ---- slack ----
foreach scene {slow fast} {
    report_checks -path_delay max -scenes $scene -format slack_only -digits 4 \
        > $reports/setup_$scene.rpt
    report_checks -path_delay min -scenes $scene -format slack_only -digits 4 \
        > $reports/hold_$scene.rpt
    report_checks -path_delay min_max -scenes $scene -group_path_count 5 -digits 3 \
        -fields {capacitance slew} > $reports/paths_$scene.rpt
}

# ---- cells between the clock port and the gate ----
set levels [cells_before_clock_gate clk]
set file [open $reports/clock_gate_path.rpt w]
if {$levels < 0} {
    puts $file "clock gate not reached from port clk"
} else {
    puts $file "cells from port clk to sg13g2_lgcp_1/CLK: $levels"
}
close $file
