# Drawn core: the kit's PCells, the GDS and the schematic that LVS reads; included by the top Makefile

LAYOUT_OUT ?= build/gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTHON ?= python3

.PHONY: layout layout-picture

layout: $(LAYOUT_OUT)/naktu_core.gds $(LAYOUT_OUT)/naktu_core.spice

$(LAYOUT_OUT)/naktu_core_kit.gds: layout/kit_cells.py
	$(KLAYOUT_PYTHON) layout/kit_cells.py $@

$(LAYOUT_OUT)/naktu_core.gds: layout/naktu_core.py $(LAYOUT_OUT)/naktu_core_kit.gds
	$(PYTHON) layout/naktu_core.py --kit-cells $(LAYOUT_OUT)/naktu_core_kit.gds --out $@

# LVS reads the schematic without its estimated wire loads (the kit's cparasitic), since the
# drawn core has its own, extracted
$(LAYOUT_OUT)/naktu_core.spice: spice/naktu_core.spice
	@mkdir -p $(LAYOUT_OUT)
	grep -v -i -w cparasitic $< > $@

# the committed picture in doc/
layout-picture: $(LAYOUT_OUT)/naktu_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/naktu_core_layout.png --width 620
