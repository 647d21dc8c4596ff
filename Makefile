# ---------------------------------------------------------------------------
# Makefile  build, benches and tests of eldstep
# ---------------------------------------------------------------------------

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/eldstep.toml
BENCH       ?= function
CORNER      ?= tt
BENCHES     := function trim iip3 p1db sparam settle iddq
TABLE_AT    := function:tt trim:tt iip3:tt p1db:tt sparam:tt settle:slow_cold iddq:tt

.PHONY: all venv test bench table signoff ci pending floor sizing clean

all: venv cosim

include rtl/cosim.mk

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
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- typical-corner table (settling at its own corner) ----
table: all
	@for item in $(TABLE_AT); do \
	    signoff sim $(CONFIG) $${item%%:*} --corner $${item##*:} || exit 1; \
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
	$(MAKE) --no-print-directory pending; exit $$status

# ---- IM3 floor of the iip3 bench ----
# The deck reads its includes two folders up, so it runs in build/iip3_floor.
floor: all
	mkdir -p build/iip3_floor
	cd build/iip3_floor && ngspice -b ../../tests/cases/iip3_floor.sp > iip3_floor.log
	cd build/iip3_floor && ../venv/bin/python ../../benches/iip3_post.py iip3_floor.txt floor

# ---- width solver table ----
sizing: venv
	$(PYTHON) -m eldstep.sizing --corner tt --workdir build/sizing --output doc/sizing_table.txt

clean:
	rm -rf build spec
