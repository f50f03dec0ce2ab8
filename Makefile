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

# Writes the raw file cases of the tests into build/cases for a look
cases:
	$(PYTHON) tests/cases/make_cases.py build/cases

ci:
	.ci/run
