# ---------------------------------------------------------------------------
# eldstep_t_config.mk  OpenROAD flow settings of the T decoder
# ---------------------------------------------------------------------------

DECODER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ---- design ----
export DESIGN_NAME        = eldstep_t_dec
export DESIGN_NICKNAME    = eldstep_t_dec
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DECODER_ROOT)/rtl/eldstep_t_dec.sv
export SDC_FILE           = $(DECODER_ROOT)/flow/eldstep_t_dec.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform marks sg13g2_lgcp_1 dont_use. That keeps the tools from adding
# or resizing one, while the instance in the RTL stays as it is.

# ---- corners ----
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan and placement ----
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DECODER_ROOT)/flow/make_tracks.tcl

# ---- clock tree ----
# The clk port stays wired straight to the clock gate, as in the Pi decoder's
# settings. The slack step counts the cells between them, and a row fails on
# any, because such a buffer keeps switching with the gated clock stopped.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- routing and fill ----
export FASTROUTE_TCL = $(DECODER_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
