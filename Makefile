# TitrePeakHold

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
FUNCTION_RUN := build/signoff/peakhold.sim.function/spec/function/typical

export TMPDIR ?= /tmp

.PHONY: all function test unit signoff pending gmid clean crossings armed layout rules datasheet

all: sequencer layout model

include mk/sequencer.mk
include mk/layout.mk
include mk/model.mk

# MAIN JOB
# whole circuit at the typical corner, with its plot
function: sequencer
	signoff sim signoff/peakhold.toml function --corner typical
	$(PYTHON) tools/plot_waves.py $(FUNCTION_RUN)/function_waves.txt build/function.png
	@echo "plot: build/function.png"

# TESTS
test: all unit rules signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

# DATASHEET
# Tables and curves of doc/datasheet.md and the README from the runs of make signoff and the
# model's records.
datasheet:
	$(PYTHON) tools/datasheet.py --runs build/signoff/peakhold build/signoff/core build/signoff/analog --records records

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# GM/ID TABLES
gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build

# RECORDS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, and the armed
# level over 10 ms at 85 C. Logs go to build/records; the figures are kept in doc/corners.md.
CROSSING_BENCHES := loop offset sleep powerup function
CROSSING_CORNERS := ss_cold ff_hot_low tt_bcs tt_wcs

crossings: sequencer layout
	mkdir -p build/records
	@set -e; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "== $$bench at $$corner"; \
		signoff sim records/crossings.toml $$bench --corner $$corner | tee build/records/$$bench.$$corner.log; \
	done; done

armed: layout
	mkdir -p build/records
	@set -e; for corner in typical slow fast; do \
		echo "== armed at $$corner, 85 C"; \
		signoff sim records/crossings.toml armed --corner $$corner --at temp=85 | tee build/records/armed.$$corner.log; \
		grep -h "armed hold\|late 50" build/signoff/crossings.sim.armed/spec/armed/*/run.log | tee -a build/records/armed.$$corner.log; \
	done
