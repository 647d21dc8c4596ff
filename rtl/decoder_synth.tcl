# ---------------------------------------------------------------------------
# decoder_synth.tcl  Yosys mapping of the decoder to the kit's cells
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(DECODER_LIBERTY)
set output  $::env(DECODER_JSON)

# ---- read ----
read_liberty -lib $liberty
read_slang rtl/eldstep_dec.sv --top eldstep_dec

# ---- map ----
synth -top eldstep_dec -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# Constants come from tie cells, so that no cell input sits on a bare rail
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ---- report and write ----
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_json $output
