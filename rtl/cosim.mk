# ---------------------------------------------------------------------------
# cosim.mk  Icarus build of the co-simulated decoder
# ---------------------------------------------------------------------------

IVERILOG        ?= iverilog
COSIM_DIR       := build/cosim
COSIM_SOURCES   := rtl/eldstep_dec.sv rtl/eldstep_cosim.sv
COSIM_T_SOURCES := rtl/eldstep_t_dec.sv rtl/eldstep_t_cosim.sv
STDCELL_VERILOG  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: cosim
cosim: $(COSIM_DIR)/eldstep_cosim.vvp

$(COSIM_DIR):
	mkdir -p $@

# The kit's cell models are read as libraries where they lie. Icarus prints a
# "sorry" line for every cell with an ifnone edge path, so the messages go to
# a log that is shown only when the build fails.
$(COSIM_DIR)/eldstep_cosim.vvp: $(COSIM_SOURCES) | $(COSIM_DIR)
	@test -n "$(PDK_ROOT)" || { echo "cosim: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(STDCELL_VERILOG)/sg13g2_stdcell.v || { echo "cosim: no sg13g2_stdcell.v under $(STDCELL_VERILOG)" >&2; exit 1; }
	$(IVERILOG) -g2012 -s eldstep_cosim -o $@ $(COSIM_SOURCES) \
	    -l $(STDCELL_VERILOG)/sg13g2_udp.v -l $(STDCELL_VERILOG)/sg13g2_stdcell.v \
	    2> $(COSIM_DIR)/eldstep_cosim.log || { cat $(COSIM_DIR)/eldstep_cosim.log >&2; exit 1; }

# ---- T variant ----
$(COSIM_DIR)/eldstep_t_cosim.vvp: $(COSIM_T_SOURCES) | $(COSIM_DIR)
	@test -n "$(PDK_ROOT)" || { echo "cosim: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(STDCELL_VERILOG)/sg13g2_stdcell.v || { echo "cosim: no sg13g2_stdcell.v under $(STDCELL_VERILOG)" >&2; exit 1; }
	$(IVERILOG) -g2012 -s eldstep_t_cosim -o $@ $(COSIM_T_SOURCES) \
	    -l $(STDCELL_VERILOG)/sg13g2_udp.v -l $(STDCELL_VERILOG)/sg13g2_stdcell.v \
	    2> $(COSIM_DIR)/eldstep_t_cosim.log || { cat $(COSIM_DIR)/eldstep_t_cosim.log >&2; exit 1; }
