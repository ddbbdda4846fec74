# TitrePeakHold

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
FUNCTION_RUN := build/signoff/peakhold.sim.function/spec/function/typical

export TMPDIR ?= /tmp

.PHONY: all function test unit signoff pending gmid clean

all: sequencer

include mk/sequencer.mk

# MAIN JOB
# whole circuit at the typical corner, with its plot
function: sequencer
	signoff sim signoff/peakhold.toml function --corner typical
	$(PYTHON) tools/plot_waves.py $(FUNCTION_RUN)/function_waves.txt build/function.png
	@echo "plot: build/function.png"

# TESTS
test: all unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# GM/ID TABLES
gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
