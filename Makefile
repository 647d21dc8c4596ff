# ---------------------------------------------------------------------------
# Makefile  build, benches and tests of eldstep
# ---------------------------------------------------------------------------

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/eldstep.toml
BENCH       ?= function
CORNER      ?= tt
SAMPLES     ?= 0
BENCHES     := function trim iip3 p1db sparam settle iddq decoder_tb
TABLE_AT    := function:tt trim:tt iip3:tt p1db:tt sparam:tt settle:slow_cold iddq:tt decoder_tb:tt

.PHONY: all variant-t-build variant-t variant-t-decoder venv test bench table signoff ci pending floor sizing sizing-t crossings states layout layout-png rc-check vss-return extracted flow decoder model-table curves fault-model selector-search selector-search-states t-m3-sweep ground-sweep clean

all: venv cosim decoder extracted

include rtl/cosim.mk
include rtl/decoder.mk
include layout/layout.mk

# ---- T variant's decoder, co-simulated and as transistors ----
variant-t-build: venv $(COSIM_DIR)/eldstep_t_cosim.vvp $(DECODER_T_SPICE)

# ---- Python environment ----
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- unit tests ----
test: venv
	$(PYTHON) -m pytest tests -q

# ---- one bench at one corner ----
# Nominal runs. SAMPLES=N runs N mismatch samples for every row that has any.
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# ---- typical-corner table (settling at its own corner) ----
table: all
	@for item in $(TABLE_AT); do \
	    signoff sim $(CONFIG) $${item%%:*} --corner $${item##*:} --samples $(SAMPLES) || exit 1; \
	done

# ---- whole sign-off, every configuration ----
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

ci: all test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory variant-t-decoder || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# ---- T variant ----
# Outside signoff/ until every row passes and CI has room for it. CI runs its
# unit tests and its decoder bench; make variant-t runs every row at the four
# corners with its faults, and writes its table into doc/variant_t.rst and the
# README whether or not the run passes.
VARIANT_T := variants/eldstep_t.toml

variant-t-decoder: venv
	signoff sim $(VARIANT_T) decoder_tb -j 1 --out build/variant_t/decoder_tb

variant-t: venv variant-t-build
	@status=0; signoff run $(VARIANT_T) || status=1; \
	$(PYTHON) doc/characteristics.py build/signoff "make variant-t run of commit $$(git rev-parse --short HEAD)" --variant || status=1; \
	exit $$status

# ---- IM3 floor of the iip3 bench ----
# The deck reads its includes two folders up, so it runs in build/iip3_floor.
floor: all
	mkdir -p build/iip3_floor
	cd build/iip3_floor && ngspice -b ../../tests/cases/iip3_floor.sp > iip3_floor.log
	cd build/iip3_floor && ../venv/bin/python ../../benches/iip3_post.py iip3_floor.txt floor

# ---- width solver table ----
sizing: venv
	$(PYTHON) -m eldstep.sizing --corner tt --workdir build/sizing --output doc/sizing_table.txt

sizing-t: venv
	$(PYTHON) -m eldstep.sizing --variant t --corner tt --workdir build/sizing --output doc/sizing_t_table.txt

# ---- crossings of the supply, temperature and process ranges ----
# Outside CI. The supply crossings check the trim at their own point, while
# the passives crossings keep the trim bench's whole grid. A missed row does
# not stop the run, so the table is always written, and the exit status then
# reports the miss. The commit and the state of the working tree are kept at
# the start of the run for the document.
CROSS_CONFIG  := crossings/eldstep_crossings.toml
CROSS_OUT     := build/crossings
CROSS_J       ?= 2
CROSS_BENCHES := function trim iip3 p1db sparam settle iddq recovery
CROSS_AT      := slow_cold_high:temp=-40:vdd=1.32 fast_hot_low:temp=85:vdd=1.08 \
                 slow_mos_bcs fast_mos_wcs

crossings: all
	@mkdir -p $(CROSS_OUT); { git rev-parse --short HEAD; git status --porcelain; } > $(CROSS_OUT)/tree.txt
	@pids=""; for item in $(CROSS_AT); do \
	    corner=$${item%%:*}; at=$$(echo "$$item:" | cut -d: -f2- | sed 's/:$$//; s/:/ --at /g'); \
	    signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $$corner $${at:+--at $$at} \
	        --samples 0 -j $(CROSS_J) --out $(CROSS_OUT)/$$corner > $(CROSS_OUT)/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for corner in tt slow_cold; do \
	    signoff sim $(CROSS_CONFIG) iip3 --corner $$corner --samples 20 \
	        -j $(CROSS_J) --out $(CROSS_OUT)/mismatch_$$corner > $(CROSS_OUT)/mismatch_$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) crossings/crossings_table.py $(CROSS_OUT) doc/crossings.rst || status=1; \
	exit $$status

# ---- IIP3 and compression of every state at every corner ----
# Outside CI. Nominal runs at trim code 8 at every corner of the locked
# limits file, each in its own folder: IIP3 with tones at 1.00 and 1.03 GHz
# and again at 2.40 and 2.43 GHz, and P1dB with P0.1dB. signoff's own exit
# status is not used, because the rows of the -12 dB state have no figure in
# the other states' runs. The table reads each run's post script output and
# marks a run without one, or whose tones did not move, as failed.
STATES_OUT     := build/states
STATES         := 0 6 12 18 24
STATES_CORNERS  = $(shell $(PYTHON_BASE) doc/states_table.py --corners)
STATES_J       ?= 3

states: all
	@rm -rf $(STATES_OUT); mkdir -p $(STATES_OUT)
	@{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no; } > $(STATES_OUT)/tree.txt
	@for corner in $(STATES_CORNERS); do for state in $(STATES); do \
	    echo iip3 iip3 $$state $$corner; \
	    echo p1db p1db $$state $$corner; \
	    echo iip3_2g4 iip3 $$state $$corner --at f1=2.40e9 --at f2=2.43e9; \
	done; done | xargs -P $(STATES_J) -L 1 sh -c \
	    'run=$(STATES_OUT)/$$0_m$$2_$$3; bench=$$1; state=$$2; corner=$$3; shift 3; \
	     echo "$$0 -$$state dB $$corner"; \
	     signoff sim $(CONFIG) $$bench --corner $$corner --at path=$$state "$$@" \
	         --samples 0 -j 1 --out $$run > $$run.log 2>&1; \
	     echo "signoff exit status $$?" >> $$run.log'
	$(PYTHON) doc/states_table.py --runs $(STATES_OUT) --output doc/states_table.txt

# ---- model table, every setting and trim code at three corners ----
model-table: all
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m eldstep.model --table --corner tt slow_cold fast_hot slow_hot \
	    --core build/extracted/att_core_merged.spice --workdir build/model --output doc/model_table.txt

# ---- datasheet curves and model checks against the transistors ----
# Outside CI. Both sweeps run at tt, two ngspice processes at a time, and
# doc/plot_curves.py draws them from the table.
curves: all
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/curve_sweeps.py --workdir build/curves \
	    --output doc/curve_table.txt

# ---- the M1 fault seen by the model ----
# Outside CI. The model bench runs at tt on the committed tree and on a copy
# of it with the M1 fault applied and the core redrawn from the patched cell.
FAULT_OUT := build/fault_model

fault-model: all
	rm -rf $(FAULT_OUT) && mkdir -p $(FAULT_OUT)/tree
	git archive HEAD | tar -x -C $(FAULT_OUT)/tree
	cd $(FAULT_OUT)/tree && patch -p1 < tests/faults/m1_m12_half_width.patch && $(MAKE) --no-print-directory all
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(FAULT_OUT)/good
	cd $(FAULT_OUT)/tree && signoff sim signoff/eldstep.toml model --corner tt -j 1 --out ../fault
	$(PYTHON) doc/fault_model.py $(FAULT_OUT)/good/spec/model/tt/command.log \
	    $(FAULT_OUT)/fault/spec/model/tt/command.log --commit $$(git rev-parse --short HEAD) > $(FAULT_OUT)/table.txt
	mv $(FAULT_OUT)/table.txt doc/fault_model.txt

# ---- selector widths and -12 dB fractions for IIP3 over the corners ----
# Outside CI, about 6 minutes on one core. The model runs on the extracted
# core, and its evaluations are kept only within one run.
SEARCH_OUT := build/selector_search

selector-search: all
	rm -f $(SEARCH_OUT)/results.pickle
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/selector_search.py search \
	    --core build/extracted/att_core_merged.spice --workdir $(SEARCH_OUT) \
	    --output doc/selector_search.txt

# ---- selector widths and fractions for IIP3 in every state ----
# Outside CI, about 20 minutes on one core. The model is moved onto the
# extracted macro of the design before the search, state by state and
# corner by corner, from the figures written in the script.
selector-search-states: all
	rm -f $(SEARCH_OUT)/results_states.pickle
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/selector_search_states.py \
	    --core build/extracted/att_core_merged.spice --workdir $(SEARCH_OUT) \
	    --output doc/selector_search_states.txt

# ---- -24 dB step against the package's common ground inductance ----
# Outside CI. 29 AC runs of the ground bench at tt, two at a time, about a
# minute in all.
# SCHEMATIC=1 runs att_core's schematic in place of its extraction.
ground-sweep: all
	$(PYTHON) benches/ground_sweep.py --workdir build/ground_sweep \
	    --output doc/ground_sweep.txt $(if $(SCHEMATIC),--schematic)

# ---- eldstep_t IIP3 at 12 dB against the width of M3 ----
# Outside CI. Nine widths at tt and slow_cold on the schematic, one ngspice
# process at a time.
t-m3-sweep: venv
	$(PYTHON) benches/t/m3_sweep.py --workdir build/t_m3_sweep \
	    --output doc/t_m3_sweep.txt --plot doc/curve_t_iip3_width.png

# ---- decoder through the stock OpenROAD flow ----
flow: venv
	$(PYTHON) flow/flow_run.py

clean:
	rm -rf build spec
