# Padtick: the oscillator at typical, tests and sign-off

VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
JOBS ?= 8
export PYTHONPATH := $(CURDIR)
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all osc test pytest signoff pending tables crossings rules gds layout-png clean

all: test

# pinned Python packages in a venv of the project's own
# The stamp is a file of its own because the venv's python is a link out of the project.
$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the oscillator at typical: frequency, duty cycle, current and a waveform plot
osc: $(READY)
	$(PYTHON) -m padtick.run_osc

# what CI runs
test: pytest signoff pending

pytest: $(READY) gds
	$(PYTHON) -m pytest -q tests

# the drawn core alone, then the whole oscillator on the extracted core; both run whatever the
# first one says
signoff: $(READY) gds
	@status=0; for config in signoff/ptk_core.toml signoff/padtick.toml; do \
		signoff run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# sizing tables, minutes each
tables: $(READY)
	$(PYTHON) design/gmid.py
	$(PYTHON) design/stack.py
	$(PYTHON) design/delay.py
	$(PYTHON) design/bias_checks.py

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: $(READY)
	$(PYTHON) design/crossings.py

# the drawn core: the kit's PCells under KLayout's Python, then the assembly
KLAYOUT_TECH := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

gds: build/gds/ptk_core.gds

build/layout/devices.gds: layout/ptk_core.py
	@mkdir -p $(@D)
	@KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/ptk_core.py devices $@

build/gds/ptk_core.gds: build/layout/devices.gds layout/ptk_core.py | $(READY)
	@$(PYTHON) layout/ptk_core.py assemble $< $@

# the layout picture in doc/
layout-png: build/gds/ptk_core.gds
	@KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/ptk_core.py picture $< doc/ptk_core_layout.png

# LU.b and the wide-line metal spacing, measured on the drawn core
rules: build/gds/ptk_core.gds | $(READY)
	$(PYTHON) layout/rules.py build/gds/ptk_core.gds ptk_core

clean:
	rm -rf build spec
