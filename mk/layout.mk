# ------------------------------------------------------------------------------
# layout.mk  Drawn core cells, extraction and picture
# ------------------------------------------------------------------------------
LAYOUT_DIR   := build/layout
LAYOUT_CELLS := estro_comp
LAYOUT_GDS   := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

.PHONY: layout layout-extract layout-picture

all: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/estro_core.py
	$(PYTHON) layout/estro_core.py --out $(LAYOUT_DIR) $(LAYOUT_CELLS)

# flat netlists with wiring capacitance, written to build/extracted
layout-extract: layout
	$(SIGNOFF) extract signoff/estro_comp.toml $(LAYOUT_CELLS)

layout-picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_DIR)/estro_comp.gds -rd png=doc/estro_comp.png
