# ---------------------------------------------------------------------------
# layout.mk  drawing, extraction and checks of att_core
# ---------------------------------------------------------------------------

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT      := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz
LAYOUT_GDS   := build/layout/att_core.gds
LAYOUT_PNG   := doc/att_core_layout.png
RC_OUT       := build/rc_check

# ---- drawing of the core from its netlist ----
# Always redrawn (a few seconds), so that a patched script or cell reaches it.
layout:
	mkdir -p $(dir $(LAYOUT_GDS))
	$(KLAYOUT) -r layout/att_core.py -rd netlist=cells/att_core.spice -rd output=$(LAYOUT_GDS)

# ---- picture for the documents ----
layout-png: layout
	$(KLAYOUT) -r layout/att_core_png.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG) \
	    -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp

# ---- ground metal: a VSSI or VSSO strap and a VSS tap net a shunt leg ----
VSS_LEGS := 8
vss-return: layout
	$(PYTHON_EXE) layout/vss_return.py $(LAYOUT_GDS) $(VSS_LEGS)

# ---- function bench on the capacitance-only and the RC extraction ----
# Outside CI. Each run has its own folder, and the table of steps is written
# from both logs.
rc-check: all vss-return
	signoff sim layout/c_check.toml function --corner tt -j 1 --out $(RC_OUT)/c
	signoff sim layout/rc_check.toml function --corner tt -j 1 --out $(RC_OUT)/rc
	$(PYTHON) layout/rc_steps.py $(RC_OUT)/c $(RC_OUT)/rc

# ---- extracted core for the benches ----
# Magic's netlist, with parallel fingers and strips merged and identical
# parallel strip chains joined, so that the macro's transients run in a few
# minutes. The capacitance from every node to every other net is kept.
EXTRACTED     := build/extracted/att_core.spice
MERGED        := build/extracted/att_core_merged.spice

extracted: layout
	signoff extract layout/extract.toml att_core
	python3 layout/merge_parallel.py $(EXTRACTED) $(MERGED)
