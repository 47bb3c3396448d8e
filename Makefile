# Mocorr set-up, daily run and tests

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: run test install unit-tests ci-build ci-checks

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

# unit tests beside the CI build and its checks: accuracy, the sign-off and the simulator comparison
test: $(STAMP)
	$(MAKE) --no-print-directory -j2 unit-tests ci-checks

# Run the unit tests at a lower priority beside the CI build and its checks, so that the build's workers
# and the sign-off's fault builds keep both cores and the tests take what they leave; the faults build
# one process at a time for minutes. Both print unbuffered, and sed passes on whole marked lines, so the
# streams interleave by line as they run. The tests hold BLAS and OpenMP to one thread, because idle BLAS
# threads spin while the build's workers hold the cores, and the tests then took 1084 s beside the build
# against 415 s alone.
unit-tests: $(STAMP)
	PYTHONUNBUFFERED=1 OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 MKL_NUM_THREADS=1 nice -n 10 $(BIN)/pytest -q -s \
		tests 2>&1 | sed -u 's/^/tests| /'

ci-checks: ci-build
	$(BIN)/mocorr accuracy --study ci
	signoff run signoff/mocorr.toml
	$(BIN)/mocorr signoff-compare --study ci

ci-build: $(STAMP)
	PYTHONUNBUFFERED=1 $(BIN)/mocorr run --study ci 2>&1 | sed -u 's/^/build| /'
