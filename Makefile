# ----------------------------------------------------------------------------
# Makefile    WRAP build, design runs and tests
# ----------------------------------------------------------------------------
CORNER ?= tt
TEMP   ?=
PYTHON ?= python3

BUILD  := build
OSDI   := $(BUILD)/model/wrap_vco.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build model vco-design loop model-fit noise layout wake datasheet \
        plots test clean

all: build

build: model

model: $(OSDI)

$(OSDI): model/wrap_vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
vco-design:
	$(PYTHON) -m design.vco_design $(if $(filter tt ss ff sf fs,$(CORNER)),--process,--corner) $(CORNER) $(if $(TEMP),--temp $(TEMP))

loop: build
	$(PYTHON) benches/loop.py --corner $(CORNER)

plots:
	$(PYTHON) design/plot_tuning.py
	$(PYTHON) design/plot_lock.py

model-fit noise layout wake datasheet:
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
