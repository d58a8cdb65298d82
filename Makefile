# ----------------------------------------------------------------------------
# Makefile    WRAP build, design runs and tests
# ----------------------------------------------------------------------------
CORNER ?= tt
TEMP   ?=

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
OSDI    := $(BUILD)/model/wrap_vco.osdi
GDS     := $(BUILD)/layout/vco_core.gds
DRAW    := layout/vco_core.py
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := pytest==9.2.0 scipy==1.17.1 matplotlib==3.11.2

# benches started by signoff call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/mpl

.PHONY: all build model vco-design loop model-fit noise layout wake pushing \
        datasheet plots flow test clean

all: build

build: $(PYTHON) model

$(PYTHON):
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

model: $(OSDI)

$(OSDI): model/wrap_vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
vco-design: $(PYTHON)
	$(PYTHON) -m design.vco_design $(if $(filter tt ss ff sf fs,$(CORNER)),--process,--corner) $(CORNER) $(if $(TEMP),--temp $(TEMP))

loop: build
	$(PYTHON) benches/loop.py --corner $(CORNER)

plots: $(PYTHON)
	$(PYTHON) design/plot_tuning.py
	$(PYTHON) design/plot_lock.py
	$(PYTHON) $(DRAW) --plot

model-fit: $(PYTHON)
	$(PYTHON) -m model.fit $(CORNER) $(if $(TEMP),--temp $(TEMP))

wake: $(PYTHON)
	$(PYTHON) benches/wake.py --corner $(CORNER)

# Supply pushing on the extracted core, in a fresh folder. It costs about
# 3.5 core-minutes a corner, so it stays out of the sign-off configuration.
pushing: $(GDS)
	signoff extract signoff/vco_core.toml vco_core
	rm -rf $(BUILD)/pushing/$(CORNER)
	$(PYTHON) benches/pushing.py --corner $(CORNER) --workdir $(BUILD)/pushing/$(CORNER)

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# ORFS on sky130hd in build/flow/run, on every core unless FLOW_CORES is set
flow: $(PYTHON)
	$(PYTHON) flow/wrap_flow.py

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The report runs the core bench at tt on the schematic and on the extraction,
# each in a fresh folder, then prints the wiring and each band's shift.
layout: $(GDS)
	signoff extract signoff/vco_core.toml vco_core
	rm -rf $(BUILD)/layout/core_schematic_tt $(BUILD)/layout/core_extracted_tt
	$(PYTHON) benches/core.py --corner tt --workdir $(BUILD)/layout/core_schematic_tt
	$(PYTHON) benches/core.py --corner tt --netlist $(BUILD)/extracted/vco_core.spice \
	    --workdir $(BUILD)/layout/core_extracted_tt
	$(PYTHON) -m design.extraction $(BUILD)/extracted/vco_core.spice \
	    $(BUILD)/layout/core_schematic_tt/core.csv $(BUILD)/layout/core_extracted_tt/core.csv

$(GDS): $(PYTHON) $(wildcard layout/*)
	@test -f $(DRAW) || { echo "make layout: the drawing script $(DRAW) is not written yet" >&2; exit 1; }
	$(PYTHON) $(DRAW)

# The datasheet is written from the last whole run of signoff/wrap.toml in
# build/signoff/wrap. That run takes about an hour and make test makes it, so
# without it this target stops and names the missing file instead of starting
# the run.
datasheet:
	python3 -m design.datasheet

noise:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# Every configuration runs whole; SIGNOFF OPEN (exit 0) means that all that
# failed is on the pending list, which is printed after the verdicts.
test: build $(GDS)
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
