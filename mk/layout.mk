# ------------------------------------------------------------------------------
# layout.mk  Drawn core cells, extraction and pictures
# ------------------------------------------------------------------------------
LAYOUT_DIR    := build/layout
LAYOUT_CELLS  := estro_comp estro_ref estro_div
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_SOURCE := cells/estro_ref.spice cells/estro_div.spice cells/estro_hold.spice

.PHONY: layout layout-wells layout-extract layout-picture

all: layout

# the reference and the divider are drawn from their schematics
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/estro_core.py $(LAYOUT_SOURCE) | $(PYENV)
	$(PYTHON) layout/estro_core.py --out $(LAYOUT_DIR) $(LAYOUT_CELLS)

# drawn well areas and perimeters, for the junctions in cells/estro_wells.spice
layout-wells: | $(PYENV)
	$(PYTHON) layout/estro_core.py --out $(LAYOUT_DIR) --wells $(LAYOUT_CELLS)

# flat netlists with wiring capacitance, written to build/extracted
layout-extract: layout
	$(SIGNOFF) extract signoff/estro_comp.toml estro_comp
	$(SIGNOFF) extract signoff/estro_ref.toml estro_ref
	$(SIGNOFF) extract signoff/estro_div.toml estro_div

layout-picture: layout
	$(foreach cell,$(LAYOUT_CELLS),klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_DIR)/$(cell).gds -rd png=doc/$(cell).png;)
