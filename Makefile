# Padtick: the oscillator at typical, tests and sign-off

VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= 8
export PYTHONPATH := $(CURDIR)
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all osc test pytest signoff pending tables clean

all: test

# pinned Python packages in a venv of the project's own
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# the oscillator at typical: frequency, duty cycle, current and a waveform plot
osc: $(PYTHON)
	$(PYTHON) -m padtick.run_osc

# what CI runs
test: pytest signoff pending

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	signoff run -j $(JOBS) signoff/padtick.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# sizing tables, minutes each
tables: $(PYTHON)
	$(PYTHON) design/gmid.py
	$(PYTHON) design/stack.py
	$(PYTHON) design/delay.py
	$(PYTHON) design/bias_checks.py

clean:
	rm -rf build spec
