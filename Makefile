# Padtick: tables, the oscillator at typical, tests and sign-off

PYTHON ?= python3
JOBS ?= 8
export PYTHONPATH := $(CURDIR)

.PHONY: all test pytest signoff pending osc tables clean

all: test

# what CI runs
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run -j $(JOBS) signoff/padtick.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the oscillator at typical, with a waveform plot in build/osc/
osc:
	$(PYTHON) -m padtick.run_osc

# sizing tables (minutes each)
tables:
	$(PYTHON) design/gmid.py
	$(PYTHON) design/stack.py
	$(PYTHON) design/delay.py
	$(PYTHON) design/bias_checks.py

clean:
	rm -rf build spec
