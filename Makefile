# ------------------------------------------------------------------------------
# Makefile  ESTRO build, benches and tests
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/estro.toml
JOBS    ?= 2

.PHONY: all gmid test system signoff clean nodesets

all: gmid rtl

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------
gmid: build/gmid/.done

build/gmid/.done: estro/gmid.py estro/spice.py
	$(PYTHON) -m estro.gmid build/gmid --jobs $(JOBS)
	touch $@

# ------------------------------------------------------------------------------
# Block targets
# ------------------------------------------------------------------------------
-include mk/*.mk

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
system: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Generated nodesets (committed beside their generator)
# ------------------------------------------------------------------------------
nodesets:
	$(PYTHON) -m estro.nodesets 2.85 1 > benches/estro_nodeset_285_lvl1.spice
	$(PYTHON) -m estro.nodesets 2.7 1 alone > benches/div_nodeset_270_lvl1.spice
