# ------------------------------------------------------------------------------
# Makefile  ESTRO build, benches and tests
# ------------------------------------------------------------------------------
# A record piped through tee must still fail make when its run fails.
SHELL        := /bin/bash
.SHELLFLAGS  := -o pipefail -c

SIGNOFF ?= signoff
CONFIG  := signoff/estro.toml
JOBS    ?= 2

# The project's Python: a virtual environment under build/ that sees the
# machine's packages (klayout, NumPy) and adds the pinned packages of
# requirements.txt where the machine lacks them. Every target that runs
# $(PYTHON) depends on $(PYENV).
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
PYENV   := $(VENV)/.done

# What signoff/estro.toml and the records' configurations read: the release
# RTL for co-simulation, the compiled model and the drawn leaf cells. Every
# target that runs $(SIGNOFF) on them depends on $(BUILT).
BUILT   := rtl model layout

.PHONY: all gmid test system signoff clean nodesets pyenv

all: pyenv gmid rtl

pyenv: $(PYENV)

$(PYENV): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------
gmid: build/gmid/.done

build/gmid/.done: estro/gmid.py estro/spice.py | $(PYENV)
	$(PYTHON) -m estro.gmid build/gmid --jobs $(JOBS)
	touch $@

# ------------------------------------------------------------------------------
# Block targets
# ------------------------------------------------------------------------------
-include mk/*.mk

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
system: $(BUILT)
	$(SIGNOFF) sim $(CONFIG) system --corner tt

test: rtl | $(PYENV)
	$(PYTHON) -m pytest -q tests

signoff: $(BUILT)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Generated nodesets (committed beside their generator)
# ------------------------------------------------------------------------------
nodesets: | $(PYENV)
	$(PYTHON) -m estro.nodesets 2.85 1 > benches/estro_nodeset_285_lvl1.spice
	$(PYTHON) -m estro.nodesets 2.7 1 alone > benches/div_nodeset_270_lvl1.spice
