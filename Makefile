# TitrePeakHold

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
PYTHON ?= python3
PYTHON_STAMP := build/python.stamp
FUNCTION_RUN := build/signoff/peakhold.sim.function/spec/function/typical

export TMPDIR ?= /tmp

.PHONY: all python function test unit signoff pending gmid clean crossings armed layout rules datasheet reset_lift

all: sequencer layout model

include mk/sequencer.mk
include mk/layout.mk
include mk/model.mk

# PYTHON PACKAGES
# Installed once for each build tree; the stamp is remade when requirements.txt changes.
python: $(PYTHON_STAMP)

$(PYTHON_STAMP): requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the layout scripts, the rules check and the records import gdstk, klayout and numpy
build/gds/core.gds build/gds/analog.gds rules sweep spectrum: | $(PYTHON_STAMP)

# MAIN JOB
# whole circuit at the typical corner, with its plot
function: sequencer layout model $(PYTHON_STAMP)
	signoff sim signoff/peakhold.toml function --corner typical
	$(PYTHON) tools/plot_waves.py $(FUNCTION_RUN)/function_waves.txt build/function.png
	@echo "plot: build/function.png"

# TESTS
test: all unit rules signoff pending

unit: $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: all $(PYTHON_STAMP)
	@set -e; for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

# DATASHEET
# Tables and curves of doc/datasheet.md and the README from the runs of make signoff, the
# reset_lift bench and the model's records. No row uses reset_lift, so signoff run leaves it out.
datasheet: reset_lift $(PYTHON_STAMP)
	$(PYTHON) tools/datasheet.py --runs build/signoff/peakhold build/signoff/core build/signoff/analog \
		--plot-runs build/signoff/peakhold.sim.reset_lift --records records

reset_lift: layout model
	signoff sim signoff/peakhold.toml reset_lift

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# GM/ID TABLES
gmid: $(PYTHON_STAMP)
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build

# RECORDS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, and the armed
# level over 10 ms at 85 C. Each run has its own folder under build/records, so `make -j8
# crossings` runs them side by side; the figures are kept in doc/corners.md.
CROSSING_BENCHES := loop offset sleep powerup function
CROSSING_CORNERS := ss_cold ff_hot_low tt_bcs tt_wcs
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/records/$(bench).$(corner).log))

crossings: $(CROSSING_RUNS)

build/records/%.log: sequencer layout model
	mkdir -p $(@D)
	signoff sim records/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		-j 1 --out build/records/$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
	@grep -h "^row " $@ || true

ARMED_RUNS := $(foreach corner,typical slow fast,build/records/armed.$(corner).log)

armed: $(ARMED_RUNS)

build/records/armed.%.log: layout model
	mkdir -p $(@D)
	signoff sim records/crossings.toml armed --corner $* --at temp=85 -j 1 --out build/records/armed.$* \
		> $@.part 2>&1 || { cat $@.part; exit 1; }
	grep -h "armed hold\|late 50" build/records/armed.$*/spec/armed/*/run.log >> $@.part
	mv $@.part $@
	@cat $@
