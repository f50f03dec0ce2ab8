# ----------------------------------------------------------------------
# Makefile  rail runs, layouts, tests and sign-off
# ----------------------------------------------------------------------
PYTHON_SYSTEM ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
LOAD          ?=
CELLS_DRAWN   := $(patsubst layout/%.py,%,$(filter-out layout/render.py layout/layers.py,$(wildcard layout/*.py)))
RUN           := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

CROSSING_CORNERS := slow_cold_high_supply,fast_hot_low_supply,slow_cold_low_rc,fast_hot_high_rc
CROSSING_BENCHES ?= clkgate clkgen clkgen_off platedrv clockpump pump comparator comparator_loop divider

.PHONY: venv gds rail test signoff crossings cases datasheet model-sweeps supply-split powerup convergence block-convergence ci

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
# Each row at its own loads, or every row at LOAD where it is given
rail: venv gds
	$(RUN) signoff sim signoff/negrail.toml rail --corner tt --samples 0 $(if $(LOAD),--at iload=$(LOAD))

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

# Model sweeps of load, temperature and mismatch, outside CI. The mismatch
# spread needs a sampled row on the model's figure, so a small configuration
# with that row is written into build/model.
MODEL_RUNS := build/model

model-sweeps: venv gds
	@mkdir -p $(MODEL_RUNS)
	@printf '%s\n' 'include = "signoff/negrail.toml"' '[[spec]]' 'name = "model_mismatch"' \
	    'about = "Python model against transistors at 10 uA under fixed-seed mismatch"' \
	    'figure = "model.error_mv"' 'max = 15' 'unit = "mV"' 'at = {iload = 10e-6}' \
	    'samples = 10' 'stretch = true' > $(MODEL_RUNS)/mismatch.toml
	$(RUN) signoff sim signoff/negrail.toml model --corner tt,slow_cold,fast_hot --at iload=10e-6 \
	    --samples 0 --out $(MODEL_RUNS)/corners -j 3
	$(RUN) signoff sim $(MODEL_RUNS)/mismatch.toml model --corner tt --at iload=10e-6 --samples 10 \
	    --out $(MODEL_RUNS)/mismatch -j 4
	$(RUN) $(PYTHON) -m negrail.sweeps $(MODEL_RUNS)/corners $(MODEL_RUNS)/mismatch --out $(MODEL_RUNS)/sweeps.md

# Supply current of each block in the settled rail, outside CI
supply-split: venv gds
	$(RUN) signoff sim signoff/negrail.toml supply --corner tt,slow_cold,fast_hot --at iload=0,20e-6 \
	    --samples 0 --out build/supply -j 6

# The powerup bench alone at every corner, the 0.1 us ramp with the
# power-down and back and the 60 us ramp, whose rows CI runs with the rest
powerup: venv gds
	$(RUN) signoff sim signoff/negrail.toml powerup --corner tt,slow_cold,fast_hot --at iload=10e-6 \
	    --at tramp=0.1e-6 --at again=1 --samples 0 --out build/powerup -j 3
	$(RUN) signoff sim signoff/negrail.toml powerup --corner tt,slow_cold,fast_hot --at iload=10e-6 \
	    --at tramp=60e-6 --at again=0 --samples 0 --out build/powerup_slow -j 3

# Convergence of the rail at fast_hot and 20 uA, outside CI. Each setting
# is a copy of the rail bench with its step limit and relative tolerance
# changed, run from a small configuration in build/convergence.
CONVERGENCE      := build/convergence
CONVERGENCE_RUNS := rail_10n rail_5n rail_2n rail_10n_tol rail_5n_tol rail_2n_tol

convergence: venv gds
	@mkdir -p $(CONVERGENCE)
	@printf '%s\n' 'include = "signoff/negrail.toml"' > $(CONVERGENCE)/convergence.toml
	@for limit in 10 5 2; do \
	    for tol in "" _tol; do \
	        deck=$(CONVERGENCE)/rail_$${limit}n$$tol.sp; \
	        sed -E "s/^tran 1n \\\$$&tstop 0 [0-9.]+n$$/tran 1n \$$\&tstop 0 $${limit}n/" benches/rail.sp > $$deck; \
	        grep -q "^tran 1n \\\$$&tstop 0 $${limit}n$$" $$deck || { echo "convergence: no tran line in benches/rail.sp" >&2; exit 1; }; \
	        if [ -n "$$tol" ]; then sed -i 's/^\.option method=gear$$/.option method=gear reltol=1e-4/' $$deck; \
	            grep -q "reltol=1e-4" $$deck || { echo "convergence: no option line in benches/rail.sp" >&2; exit 1; }; fi; \
	        printf '%s\n' '[[bench]]' "name = \"rail_$${limit}n$$tol\"" "deck = \"$$deck\"" \
	            'post = "python3 -m negrail.rail"' >> $(CONVERGENCE)/convergence.toml; \
	    done; \
	done
	$(RUN) signoff sim $(CONVERGENCE)/convergence.toml $(CONVERGENCE_RUNS) --corner fast_hot --samples 0 \
	    --at iload=20e-6 --out $(CONVERGENCE)/runs -j 2

# Step limits of the block benches, outside CI. Each bench is copied into
# build/block-convergence with a second step limit, and both run at CORNER.
BLOCK_CONVERGENCE := build/block-convergence
CORNER            ?= slow_cold
STEP_PAIRS        := clkgate:0.2n:0.05n clkgen_off:0.2n:0.05n clockpump:0.2n:0.05n comparator:0.5n:0.1n \
                     pump:0.05n:0.2n platedrv:0.02n:0.05n

block-convergence: venv gds
	@mkdir -p $(BLOCK_CONVERGENCE)
	@printf '%s\n' 'include = "signoff/negrail.toml"' > $(BLOCK_CONVERGENCE)/steps.toml
	@for pair in $(STEP_PAIRS); do \
	    bench=$${pair%%:*}; rest=$${pair#*:}; own=$${rest%%:*}; other=$${rest#*:}; \
	    deck=$(BLOCK_CONVERGENCE)/$${bench}_other.sp; \
	    sed -E "/^\.?tran /s/ $$own / $$other /g; /^\.?tran /s/ $$own\$$/ $$other/" benches/$$bench.sp > $$deck; \
	    ! cmp -s benches/$$bench.sp $$deck || { echo "block-convergence: no $$own step in $$bench" >&2; exit 1; }; \
	    printf '%s\n' '[[bench]]' "name = \"$${bench}_other\"" "deck = \"$$deck\"" >> $(BLOCK_CONVERGENCE)/steps.toml; \
	done
	$(RUN) signoff sim $(BLOCK_CONVERGENCE)/steps.toml clkgate clkgate_other clkgen_off clkgen_off_other \
	    clockpump clockpump_other comparator comparator_other pump pump_other platedrv platedrv_other \
	    --corner $(CORNER) --samples 0 --out $(BLOCK_CONVERGENCE)/$(CORNER) -j 2

# Curves and layout views of the datasheet, from the runs that the last
# signoff run left in build/signoff/negrail
datasheet: venv gds
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements-datasheet.txt
	$(RUN) $(PYTHON) -m negrail.datasheet --runs build/signoff/negrail/spec --out doc
	@for cell in $(CELLS_DRAWN); do \
	    $(PYTHON) layout/render.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

# Writes the raw file cases of the tests into build/cases for a look
cases: venv
	$(RUN) $(PYTHON) tests/cases/make_cases.py build/cases

ci:
	.ci/run
