# ----------------------------------------------------------------------
# Makefile  rail runs, layouts, tests and sign-off
# ----------------------------------------------------------------------
PYTHON_SYSTEM ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
LOAD          ?= 10e-6
CELLS_DRAWN   := $(patsubst layout/%.py,%,$(filter-out layout/render.py layout/layers.py,$(wildcard layout/*.py)))
RUN           := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

CROSSING_CORNERS := slow_cold_high_supply,fast_hot_low_supply,slow_cold_low_rc,fast_hot_high_rc
CROSSING_BENCHES ?= clkgate clkgen clkgen_off platedrv clockpump pump comparator comparator_loop divider

.PHONY: venv gds rail test signoff crossings cases ci

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------
gds: venv
	@mkdir -p build/gds
	@for cell in $(CELLS_DRAWN); do \
	    echo "gds: $$cell"; \
	    $(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
rail: venv gds
	$(RUN) signoff sim signoff/negrail.toml rail --corner tt --at iload=$(LOAD) --samples 0

test: venv
	$(RUN) $(PYTHON) -m pytest -q tests

signoff: venv gds
	$(RUN) signoff run signoff/negrail.toml

# Each block's shortest bench at the crossings of the supply, temperature,
# process and passive ranges, outside CI. Each bench prints its rows and
# leaves its table in build/crossings/BENCH/spec/table.md.
crossings: venv gds
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    $(RUN) signoff sim crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	        --samples 0 --out build/crossings/$$bench -j 4 | tee build/crossings/$$bench.log || exit 1; \
	done

# Writes the raw file cases of the tests into build/cases for a look
cases: venv
	$(RUN) $(PYTHON) tests/cases/make_cases.py build/cases

ci:
	.ci/run
