LAYOUT_BUILD := build/layout
LAYOUT_PYTHON ?= python3

.PHONY: layout layout-png
layout: $(LAYOUT_BUILD)/lna_core.gds
layout-png: doc/lna_core_layout.png

# lna_core from the kit's pcells
$(LAYOUT_BUILD)/lna_core.gds: layout/lna_core.py $(VENV)/ready
	$(LAYOUT_PYTHON) layout/lna_core.py

# picture for the documents
doc/lna_core_layout.png: layout/lna_core.py $(VENV)/ready
	$(LAYOUT_PYTHON) layout/lna_core.py --png $@
