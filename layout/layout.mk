# Drawn core: the kit's PCells and the GDS; included by the top Makefile

LAYOUT_OUT ?= build/gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTHON ?= python3

.PHONY: layout layout-picture

layout: $(LAYOUT_OUT)/naktu_core.gds

$(LAYOUT_OUT)/naktu_core_kit.gds: layout/kit_cells.py
	$(KLAYOUT_PYTHON) layout/kit_cells.py $@

$(LAYOUT_OUT)/naktu_core.gds: layout/naktu_core.py $(LAYOUT_OUT)/naktu_core_kit.gds
	$(PYTHON) layout/naktu_core.py --kit-cells $(LAYOUT_OUT)/naktu_core_kit.gds --out $@

# the committed picture in doc/
layout-picture: $(LAYOUT_OUT)/naktu_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/naktu_core_layout.png --width 620
