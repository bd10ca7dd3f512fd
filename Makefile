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
	@status=0; for config in signoff/ptk_core.toml signoff/ptk_osc.toml signoff/padtick_macro.toml signoff/padtick.toml; do \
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
	$(PYTHON) design/supply.py
	$(PYTHON) design/leakage.py

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: $(READY)
	$(PYTHON) design/crossings.py

# the drawn leaves: the kit's PCells under KLayout's Python, then each leaf's assembly; the macro
# from the two leaves
KLAYOUT_TECH := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

gds: build/gds/ptk_core.gds build/gds/ptk_osc.gds build/gds/padtick.gds

# The kit's PCell library writes and deletes its preprocessed modules in TMPDIR under fixed
# names, so two builds at once race unless each keeps its own.
build/layout/devices.gds: layout/ptk_core.py
	@mkdir -p $(@D)/tmp
	@TMPDIR=$(abspath $(@D))/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/ptk_core.py devices $@

build/gds/ptk_core.gds: build/layout/devices.gds layout/ptk_core.py | $(READY)
	@$(PYTHON) layout/ptk_core.py assemble $< $@

build/layout/osc_devices.gds: layout/ptk_osc.py
	@mkdir -p $(@D)/osc_tmp
	@TMPDIR=$(abspath $(@D))/osc_tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/ptk_osc.py devices $@

build/gds/ptk_osc.gds: build/layout/osc_devices.gds layout/ptk_osc.py layout/ptk_core.py | $(READY)
	@$(PYTHON) layout/ptk_osc.py assemble $< $@

build/gds/padtick.gds: build/gds/ptk_core.gds build/gds/ptk_osc.gds layout/padtick.py | $(READY)
	@mkdir -p build/lef
	@$(PYTHON) layout/padtick.py assemble build/gds/ptk_core.gds build/gds/ptk_osc.gds $@ build/lef/padtick.lef

# the layout pictures in doc/
layout-png: build/gds/ptk_core.gds build/gds/padtick.gds
	@KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/ptk_core.py picture build/gds/ptk_core.gds doc/ptk_core_layout.png
	@KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/ptk_core.py picture build/gds/padtick.gds doc/padtick_layout.png

# the extracted leaves and macro (Magic, capacitance only) in build/extracted, as the benches get them
.PHONY: extract
extract: gds
	signoff extract --out build/signoff/extract.leaves signoff/padtick.toml ptk_core ptk_osc
	signoff extract --out build/signoff/extract.macro signoff/padtick_macro.toml padtick

# LU.b and the wide-line metal spacing, measured on the drawn leaves and the macro
rules: gds | $(READY)
	$(PYTHON) layout/rules.py build/gds/ptk_core.gds ptk_core
	$(PYTHON) layout/rules.py build/gds/ptk_osc.gds ptk_osc
	$(PYTHON) layout/rules.py build/gds/padtick.gds padtick

clean:
	rm -rf build spec

# the model's long records, outside CI, each into its table in doc/
.PHONY: model-grid model-mismatch model-record model-codes model-plots model-records
MODEL_NETLIST := build/model/cells.spice
MODEL_CELLS := $(wildcard cells/*.spice)

# the extracted core and oscillator, as signoff hands them to the model bench
$(MODEL_NETLIST): build/gds/ptk_core.gds $(MODEL_CELLS) | $(READY)
	signoff sim signoff/padtick.toml model --corner tt --samples 0
	@mkdir -p $(@D)
	cp build/signoff/padtick.sim.model/spec/model/tt_*/cells.spice $@

# every process at 0, 27, 70 C and 1.14, 1.2, 1.26 V, all 32 codes
model-grid: $(MODEL_NETLIST)
	$(PYTHON) -m padtick.model_records grid

# 300 fixed-seed samples at tt, 27 C, 1.2 V
model-mismatch: $(MODEL_NETLIST)
	$(PYTHON) -m padtick.model_records mismatch

# model against the extracted core at the drift points, every corner
model-record: $(MODEL_NETLIST)
	$(PYTHON) -m padtick.model_records record

# the logic bench's code table and the datasheet plots, from the tables above
model-codes:
	$(PYTHON) -m padtick.model_records codes

model-plots:
	$(PYTHON) -m padtick.model_records plots

# the behavioural model's periods at typical, from the grid
.PHONY: behav-table
behav-table:
	$(PYTHON) -m padtick.behav table

model-records: model-grid model-mismatch model-record
	$(MAKE) model-codes model-plots behav-table

# the datasheet's enable waveform, from one run of the enable bench at tt, 27 C, 1.2 V
.PHONY: enable-plot
ENABLE_RUN := build/signoff/padtick.sim.enable/spec/enable/tt_temp_27.0_vdd_1.2
enable-plot: gds | $(READY)
	signoff sim signoff/padtick.toml enable --corner tt --at temp=27 --at vdd=1.2 --samples 0
	$(PYTHON) -m padtick.enable_plot $(ENABLE_RUN)/enable.raw doc/enable.png

# the trim-search logic: its bench around the model's table and its reset test in Icarus, then
# the kit's stock OpenROAD flow
.PHONY: logic flow
logic: $(READY)
	$(PYTHON) -m padtick.logic bench
	$(PYTHON) -m padtick.logic reset

flow:
	bash flow/run.sh

# the 64-cycle trim search co-simulated on the extracted leaves, half an hour, into doc/
.PHONY: trim-cosim
COSIM_OUT := build/signoff/trim_cosim.full
trim-cosim: gds | $(READY)
	-signoff sim --out $(COSIM_OUT) signoff/padtick.toml trim_cosim --corner tt --at temp=27 --at vdd=1.2 --at window=64 --samples 0
	$(PYTHON) -m padtick.cosim --record $(COSIM_OUT)/spec/trim_cosim/tt_*window*

# every corner from -40 to 125 C after the 27 C trim, on the extracted leaves, into doc/
.PHONY: range
range: $(MODEL_NETLIST)
	$(PYTHON) -m padtick.range_record
