# ---------------------------------------------------------------------------
# decoder_synth.tcl  Yosys mapping of the decoder to the kit's cells
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(DECODER_LIBERTY)
set output  $::env(DECODER_JSON)
set top     eldstep_dec
if {[info exists ::env(DECODER_TOP)]} {
    set top $::env(DECODER_TOP)
}

# ---- read ----
read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top

# ---- map ----
synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# Constants come from tie cells, so that no cell input sits on a bare rail.
# Each constant bit has its own tie cell and an output that equals an input
# gets a buffer, so that every port is a net of its own. The T decoder needs
# both, because its branch shunt enables are constant and its trim gates
# follow the trim inputs.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ---- report and write ----
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_json $output
