# Mocorr set-up, daily run and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: run test install unit-tests ci-build

# create the environment and install the package
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $(STAMP)

install: $(STAMP)

# run the daily study on every built cell and corner, then its sign-off
run: $(STAMP)
	$(BIN)/mocorr run --study daily
	signoff run signoff/mocorr-daily.toml

# unit tests beside the CI build, then its accuracy check, the sign-off and the simulator comparison
test: $(STAMP)
	$(MAKE) --no-print-directory -j2 unit-tests ci-build
	$(BIN)/mocorr accuracy --study ci
	signoff run signoff/mocorr.toml
	$(BIN)/mocorr signoff-compare --study ci

# Run the unit tests on one core while the CI build takes the others. Both print unbuffered, and sed
# passes on whole marked lines, so the two streams interleave by line as they run. The tests hold BLAS
# and OpenMP to one thread, because idle BLAS threads spin while the build's workers hold the cores, and
# the tests then took 1084 s beside the build against 415 s alone. At a lower priority they waited for the
# cores into the sign-off and ended after it, with one core idle, so they keep the build's priority.
unit-tests: $(STAMP)
	PYTHONUNBUFFERED=1 OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 MKL_NUM_THREADS=1 $(BIN)/pytest -q -s tests 2>&1 \
		| sed -u 's/^/tests| /'

ci-build: $(STAMP)
	PYTHONUNBUFFERED=1 $(BIN)/mocorr run --study ci 2>&1 | sed -u 's/^/build| /'
