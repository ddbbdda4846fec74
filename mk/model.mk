# VERILOG-A MODEL
.PHONY: model

model: build/model/peakhold.osdi

build/model/peakhold.osdi: model/peakhold.va
	mkdir -p $(@D)
	openvaf $< -o $@

# RECORDS OUTSIDE CI
# The model with its parameters fitted at the typical corner: the long linearity sweep and a
# pulse-height spectrum, written to records/ and plotted by the datasheet.
MODEL_FIT := build/signoff/peakhold.sim.model
.PHONY: sweep spectrum

sweep spectrum: model layout
	signoff sim signoff/peakhold.toml model --corner typical
	SPICE_USERINIT_DIR=$(CURDIR)/$(MODEL_FIT)/spice $(PYTHON) model/records.py \
		--fit $(MODEL_FIT)/spec/model/typical --out records $@
