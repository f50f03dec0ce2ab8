# ----------------------------------------------------------------------
# Makefile  rail runs, tests and sign-off
# ----------------------------------------------------------------------
PYTHON ?= python3
LOAD   ?= 10e-6

.PHONY: rail test signoff cases ci

rail:
	signoff sim signoff/negrail.toml rail --corner tt --at iload=$(LOAD) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/negrail.toml

# Regenerates the raw file cases from tests/cases/rc.sp
cases:
	cd tests/cases && $(PYTHON) make_cases.py

ci:
	.ci/run
