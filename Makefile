# ------------------------------------------------------------------------------
# Makefile  ESTRO build, benches and tests
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/estro.toml
JOBS    ?= 2

.PHONY: all gmid test system signoff clean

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
