# SEQUENCER GATE NETLIST
PDK_ROOT ?= /opt/pdk
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS := clk rst_n wake clear pf ready peak sleep rst

.PHONY: sequencer
sequencer: build/rtl/sequencer.spice

build/rtl/sequencer.json: rtl/sequencer.sv tools/sequencer_synth.tcl
	mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_JSON=$@ \
		yosys -q -l build/rtl/sequencer_yosys.log -c tools/sequencer_synth.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.json tools/gate_netlist.py | $(PYTHON_STAMP)
	$(PYTHON) tools/gate_netlist.py --json $< --cells $(SEQUENCER_CELLS) --top sequencer \
		--ports "$(SEQUENCER_PORTS)" --power vddl --ground vss --out $@
