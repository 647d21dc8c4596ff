# ---------------------------------------------------------------------------
# decoder.mk  Standard-cell netlist of the decoder for ngspice
# ---------------------------------------------------------------------------

YOSYS          ?= yosys
DECODER_DIR    := build/decoder
DECODER_JSON   := $(DECODER_DIR)/eldstep_dec.json
DECODER_SPICE  := $(DECODER_DIR)/eldstep_dec.spice
DECODER_T_JSON  := $(DECODER_DIR)/eldstep_t_dec.json
DECODER_T_SPICE := $(DECODER_DIR)/eldstep_t_dec.spice
STDCELL_LIB     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: decoder
decoder: $(DECODER_SPICE)

$(DECODER_DIR):
	mkdir -p $@

# ---- synthesis ----
$(DECODER_JSON): rtl/eldstep_dec.sv rtl/decoder_synth.tcl | $(DECODER_DIR)
	@test -n "$(PDK_ROOT)" || { echo "decoder: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(STDCELL_LIB) || { echo "decoder: no Liberty file $(STDCELL_LIB)" >&2; exit 1; }
	DECODER_LIBERTY=$(STDCELL_LIB) DECODER_JSON=$@ \
	    $(YOSYS) -q -l $(DECODER_DIR)/synth.log -c rtl/decoder_synth.tcl

# ---- transistor-level netlist with the kit's cell subcircuits ----
$(DECODER_SPICE): $(DECODER_JSON) rtl/decoder_spice.py | $(VENV)/.done
	@test -f $(STDCELL_SPICE) || { echo "decoder: no cell netlist $(STDCELL_SPICE)" >&2; exit 1; }
	$(PYTHON) rtl/decoder_spice.py $(DECODER_JSON) $(STDCELL_SPICE) eldstep_dec $@

# ---- T variant ----
$(DECODER_T_JSON): rtl/eldstep_t_dec.sv rtl/decoder_synth.tcl | $(DECODER_DIR)
	@test -n "$(PDK_ROOT)" || { echo "decoder: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(STDCELL_LIB) || { echo "decoder: no Liberty file $(STDCELL_LIB)" >&2; exit 1; }
	DECODER_LIBERTY=$(STDCELL_LIB) DECODER_JSON=$@ DECODER_TOP=eldstep_t_dec \
	    $(YOSYS) -q -l $(DECODER_DIR)/synth_t.log -c rtl/decoder_synth.tcl

$(DECODER_T_SPICE): $(DECODER_T_JSON) rtl/decoder_spice.py | $(VENV)/.done
	@test -f $(STDCELL_SPICE) || { echo "decoder: no cell netlist $(STDCELL_SPICE)" >&2; exit 1; }
	$(PYTHON) rtl/decoder_spice.py $(DECODER_T_JSON) $(STDCELL_SPICE) eldstep_t_dec $@
