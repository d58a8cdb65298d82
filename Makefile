# ----------------------------------------------------------------------------
# Makefile    WRAP build, design runs and tests
# ----------------------------------------------------------------------------
CORNER ?= tt
TEMP   ?=

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
OSDI    := $(BUILD)/model/wrap_vco.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := pytest==9.2.0 scipy==1.17.1 matplotlib==3.11.2

# benches started by signoff call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/mpl

.PHONY: all build model vco-design loop model-fit noise layout wake datasheet \
        plots test clean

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

model-fit: $(PYTHON)
	$(PYTHON) -m model.fit $(CORNER) $(if $(TEMP),--temp $(TEMP))

wake: $(PYTHON)
	$(PYTHON) benches/wake.py --corner $(CORNER)

noise layout datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# Every configuration runs whole; SIGNOFF OPEN (exit 0) means that all that
# failed is on the pending list, which is printed after the verdicts.
test: build
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
