# Mocorr set-up, daily run and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: run test install ci-build faults-netlist

# create the environment and install the package
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $(STAMP)

install: $(STAMP)

# run the daily study on every built cell and corner
run: $(STAMP)
	$(BIN)/mocorr run --study daily

# unit tests, the CI build, its accuracy check, the sign-off and the simulator comparison
test: $(STAMP)
	$(BIN)/pytest -q -s tests
	$(BIN)/mocorr run --study ci
	$(BIN)/mocorr accuracy --study ci
	signoff run signoff/mocorr.toml
	$(BIN)/mocorr signoff-compare --study ci
