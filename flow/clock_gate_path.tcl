# ---------------------------------------------------------------------------
# clock_gate_path.tcl  Cells between a clock port and its gate
# ---------------------------------------------------------------------------

# Breadth-first walk from the port down to the CLK pin of a latch clock gate.
# Each cell passed on the way counts as one level. Returns -1 when no gate
# is reached.
proc cells_before_clock_gate {port {gate_master sg13g2_lgcp_1}} {
    set block    [ord::get_db_block]
    set frontier [list [list [[$block findBTerm $port] getNet] 0]]
    set visited  [dict create]
    for {set step 0} {$step < 10000 && [llength $frontier] > 0} {incr step} {
        set frontier [lassign $frontier item]
        lassign $item net depth
        foreach iterm [$net getITerms] {
            if {![$iterm isInputSignal]} {
                continue
            }
            set instance [$iterm getInst]
            if {[[$instance getMaster] getName] eq $gate_master
                    && [[$iterm getMTerm] getName] eq "CLK"} {
                return $depth
            }
            if {[dict exists $visited [$instance getName]]} {
                continue
            }
            dict set visited [$instance getName] 1
            foreach output [$instance getITerms] {
                if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
                    lappend frontier [list [$output getNet] [expr {$depth + 1}]]
                }
            }
        }
    }
    return -1
}
