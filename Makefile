# ------------------------------------------------------------------------------------------
# Makefile: venv, tables, layout, simulation, tests and sign-off
# ------------------------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV          ?= build/venv
PYTHON        := $(VENV)/bin/python
PACKAGES      := numpy scipy pytest matplotlib gdstk
BENCH         ?= ac
CORNER        ?= tt
JOBS          ?= $(shell env -u OMP_NUM_THREADS nproc)
CONFIGS       := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
export OMP_NUM_THREADS := 1

.PHONY: run venv tables layout layout-png sim test signoff check crossings linearity datasheet capacitors clean

# --- main job -----------------------------------------------------------------------------
# every bench of signoff/tia.toml at tt
TIA_BENCHES    = $(PYTHON) -c 'import tomllib; \
                 print(*[b["name"] for b in tomllib.load(open("signoff/tia.toml", "rb"))["bench"]])'

run: layout
	signoff sim signoff/tia.toml $$($(TIA_BENCHES)) --corner tt -j $(JOBS) --out build/signoff/tia.tt

# --- venv ---------------------------------------------------------------------------------
# One venv over the Python that carries klayout.db, which makes the kit's PCells. signoff
# starts the benches' `python3` scripts through PATH, so its targets put the venv first.
$(VENV)/.packages:
	$(KLAYOUT_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	echo $(PACKAGES) > $@

venv: $(VENV)/.packages

run sim signoff crossings linearity: export PATH := $(abspath $(VENV))/bin:$(PATH)

tables: venv
	$(PYTHON) sizing/gmid.py --out build/tables

# --- layout -------------------------------------------------------------------------------
layout: venv
	$(PYTHON) layout/tia_core.py

layout-png: layout
	$(PYTHON) doc/render_layout.py

# --- simulation and sign-off --------------------------------------------------------------
sim: layout
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER) -j $(JOBS)

test: venv
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

crossings: layout
	$(PYTHON) signoff/crossings.py

linearity: layout
	$(PYTHON) signoff/linearity_sweep.py

# --- documents ----------------------------------------------------------------------------
# from the last whole sign-off run in build/signoff
datasheet: venv
	$(PYTHON) doc/datasheet.py

# the capacitor table and floor plan estimate of the strip, from the last whole sign-off run
capacitors: layout
	$(PYTHON) doc/capacitors.py --run "$(RUN)"

clean:
	rm -rf build
