# LAYOUT
# gdstk scripts; the kit's PCells are made by KLayout, one at a time, under build/gds/pcells
LAYOUT_SOURCES := $(wildcard layout/*.py)

layout: build/gds/core.gds build/gds/analog.gds

build/gds/core.gds: $(LAYOUT_SOURCES)
	$(PYTHON) layout/core.py

build/gds/analog.gds: $(LAYOUT_SOURCES)
	$(PYTHON) layout/analog.py

# own measurement of LU.b and the wide-metal spacing rules on both layouts
rules: layout
	$(PYTHON) layout/rules.py build/gds/core.gds core
	$(PYTHON) layout/rules.py build/gds/analog.gds analog

# capacitance from in to hold and fb on both extracted cells, at most 0.5 fF each
.PHONY: coupling
test: coupling

coupling: layout
	signoff extract signoff/core.toml core
	signoff extract signoff/analog.toml analog
	$(PYTHON) layout/coupling.py build/extracted/core.spice build/extracted/analog.spice
