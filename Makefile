# ----------------------------------------------------------------------------
# Makefile    WRAP build, design runs and tests
# ----------------------------------------------------------------------------
SHELL  := /bin/bash
CORNER ?= tt
TEMP   ?=

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
OSDI    := $(BUILD)/model/wrap_vco.osdi
GDS     := $(BUILD)/layout/vco_core.gds
CORE    := $(BUILD)/extracted/vco_core.spice
DRAW    := layout/vco_core.py
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := pytest==9.2.0 scipy==1.17.1 matplotlib==3.11.2

# benches started by signoff call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/mpl

.PHONY: all build model vco-design loop model-fit noise layout wake pushing \
        trim-temperature datasheet plots flow test clean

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
# A sign-off bench at a named corner runs through signoff sim, which extracts
# the drawn core itself. Every other run extracts the core first and gets it
# in place of circuits/vco_core.sp.
NAMED_CORNERS := $(shell python3 -c 'import tomllib; \
    print(*(row["name"] for row in tomllib.load(open("signoff/wrap.limits.toml", "rb"))["corner"]))')
EXTRACT       := signoff extract signoff/vco_core.toml vco_core
SIGNOFF_SIM    = @echo "make $@: signoff sim of bench $(1) at $(CORNER) on signoff/wrap.toml, vco_core extracted from $(GDS)"
ON_EXTRACTION  = @echo "make $(or $(2),$@): $(1) on circuits/, with vco_core extracted from $(GDS) into $(CORE)"

ifneq ($(filter $(CORNER),$(NAMED_CORNERS)),)
ifeq ($(TEMP),)
AT_NAMED_CORNER := yes
endif
endif

VCO_DESIGN_RUN := $(BUILD)/vco_design/$(CORNER)

ifdef AT_NAMED_CORNER
vco-design: build $(GDS)
	$(call SIGNOFF_SIM,vco_design)
	signoff sim signoff/wrap.toml vco_design --corner $(CORNER) --out $(VCO_DESIGN_RUN)
	cat $(VCO_DESIGN_RUN)/spec/vco_design/$(CORNER)/vco_design.txt
else
vco-design: build $(GDS)
	$(EXTRACT)
	$(call ON_EXTRACTION,design/vco_design.py at $(CORNER)$(if $(TEMP), and $(TEMP) C))
	$(PYTHON) -m design.vco_design $(if $(filter tt ss ff sf fs,$(CORNER)),--process,--corner) $(CORNER) \
	    --core $(CORE) $(if $(TEMP),--temp $(TEMP))
endif

LOOP_RUN := $(BUILD)/loop/$(CORNER)

loop: build $(GDS)
	$(call SIGNOFF_SIM,loop)
	signoff sim signoff/wrap.toml loop --corner $(CORNER) --out $(LOOP_RUN)

# Tuning, lock and phase noise come from the tt benches of one run of
# signoff/wrap.toml (PLOT_RUN, the last whole run by default), named in
# each title by PLOT_NAME.
PLOT_RUN  ?= $(BUILD)/signoff/wrap
PLOT_NAME ?= signoff run in $(PLOT_RUN)

plots: $(PYTHON)
	$(PYTHON) design/plot_tuning.py $(PLOT_RUN)/spec/vco/tt/tuning.csv \
	    --name "extracted core, $(PLOT_NAME)"
	$(PYTHON) design/plot_lock.py $(PLOT_RUN)/spec/loop/tt/cycles/loop.dat \
	    --title "Loop on transistors, tt, ten reference cycles from lock, $(PLOT_NAME)"
	$(PYTHON) design/plot_noise.py $(PLOT_RUN)/spec/noise/tt \
	    --name "extracted core, $(PLOT_NAME)"
	$(PYTHON) $(DRAW) --plot

model-fit: build $(GDS)
	$(EXTRACT)
	$(call ON_EXTRACTION,model/fit.py at $(CORNER)$(if $(TEMP), and $(TEMP) C))
	$(PYTHON) -m model.fit $(CORNER) --core $(CORE) $(if $(TEMP),--temp $(TEMP))

wake: build $(GDS)
	$(EXTRACT)
	$(call ON_EXTRACTION,benches/wake.py at $(CORNER))
	$(PYTHON) benches/wake.py $(CORNER) --core $(CORE)

# Supply pushing in a fresh folder. It costs about 3.5 core-minutes a corner,
# so it stays out of the sign-off configuration.
pushing: build $(GDS)
	$(EXTRACT)
	$(call ON_EXTRACTION,benches/pushing.py at $(CORNER))
	rm -rf $(BUILD)/pushing/$(CORNER)
	$(PYTHON) benches/pushing.py $(CORNER) $(BUILD)/pushing/$(CORNER) --core $(CORE)

# Pump trim held across temperature on the model, fitted to the extracted core
# and the other blocks' schematics at each process's supply at -40 and 125 C.
# Six fits of about 11 core-minutes each, so it stays out of the sign-off
# configuration. A fit is redone when the drawn core, a circuit or a bench it
# runs changes, and extracts the core first.
TRIM_PROCESSES ?= tt ss ff
TRIM_ENDS := $(foreach process,$(TRIM_PROCESSES),$(foreach temp,-40 125,$(process)_$(temp)))
TRIM_FITS := $(TRIM_ENDS:%=$(BUILD)/trim-temperature/%/fit.json)
FIT_INPUTS := $(wildcard circuits/*.sp benches/*) model/fit.py \
              $(filter-out design/trim_temperature.py design/datasheet.py,$(wildcard design/*.py))

trim-temperature: $(TRIM_FITS)
	$(PYTHON) -m design.trim_temperature runs $(TRIM_PROCESSES)

$(BUILD)/trim-temperature/%/fit.json: $(GDS) $(FIT_INPUTS) | $(PYTHON)
	$(EXTRACT)
	$(call ON_EXTRACTION,design/trim_temperature.py fit at $(subst _, and ,$*) C,trim-temperature)
	$(PYTHON) -m design.trim_temperature fit $(subst _, ,$*) --core $(CORE)

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
# ORFS on sky130hd in build/flow/run, on two threads unless FLOW_CORES is set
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
	$(PYTHON) benches/core.py tt $(BUILD)/layout/core_schematic_tt
	$(PYTHON) benches/core.py tt $(BUILD)/layout/core_extracted_tt \
	    --netlist $(BUILD)/extracted/vco_core.spice
	$(PYTHON) -m design.extraction $(BUILD)/extracted/vco_core.spice \
	    $(BUILD)/layout/core_schematic_tt/core.csv $(BUILD)/layout/core_extracted_tt/core.csv

$(GDS): $(PYTHON) $(wildcard layout/*)
	@test -f $(DRAW) || { echo "make layout: the drawing script $(DRAW) is not written yet" >&2; exit 1; }
	$(PYTHON) $(DRAW)

# The datasheet and README section 2 are written from the last whole run of
# signoff/wrap.toml in build/signoff/wrap. make test makes that run, so
# without it this target stops and names the missing file instead of
# starting the run.
datasheet:
	python3 -m design.datasheet

# The noise bench as signoff runs it (extracted core) at $(CORNER) in a fresh
# folder, then the plot of that run's phase noise by source. The plot is
# drawn when the row is missed too, and make then exits with signoff's status.
NOISE_RUN := $(BUILD)/noise/$(CORNER)

noise: build $(GDS)
	$(call SIGNOFF_SIM,noise)
	rm -rf $(NOISE_RUN)
	WRAP_JOBS=2 signoff sim signoff/wrap.toml noise --corner $(CORNER) --out $(NOISE_RUN); \
	status=$$?; \
	$(PYTHON) design/plot_noise.py $(NOISE_RUN)/spec/noise/$(CORNER) \
	    --name "make noise in $(NOISE_RUN), extracted core" || exit 1; \
	exit $$status

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# pytest and every configuration run side by side, because the spec check of
# wrap.toml is the long pole and the others would otherwise wait for it. The
# configurations print as they go, each line tagged with its name, and each
# also keeps its own log. Every configuration runs whole; SIGNOFF OPEN (exit
# 0) means that all that failed is on the pending list, which is printed
# after the verdicts.
TEST_LOGS := $(BUILD)/test

test: build $(GDS)
	@rm -rf $(TEST_LOGS); mkdir -p $(TEST_LOGS); \
	start=$$(date +%s); \
	$(PYTHON) -m pytest -q tests > $(TEST_LOGS)/pytest.log 2>&1 & pids="$$!"; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( set -o pipefail; signoff run $$config 2>&1 | tee $(TEST_LOGS)/$$name.log \
	      | sed -u "s/^/[$$name] /" ) & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "---- pytest"; cat $(TEST_LOGS)/pytest.log; \
	for log in $(CONFIGS:signoff/%.toml=$(TEST_LOGS)/%.log); do \
	    echo "---- $$log: $$(tail -n 1 $$log)"; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "make test: $$(( $$(date +%s) - start )) s, exit $$status"; \
	exit $$status

clean:
	rm -rf $(BUILD)
