# ------------------------------------------------------------------------------------------
# Makefile: tables, layout, simulation, tests and sign-off
# ------------------------------------------------------------------------------------------
PYTHON        ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT_VENV   ?= build/venv
BENCH         ?= ac
CORNER        ?= tt
CONFIGS       := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
export OMP_NUM_THREADS := 1

.PHONY: tables layout layout-png sim test signoff check crossings linearity datasheet clean

tables:
	$(PYTHON) sizing/gmid.py --out build/tables

# --- layout -------------------------------------------------------------------------------
# gdstk in a venv over the Python that carries klayout.db, which makes the kit's PCells
$(LAYOUT_VENV)/bin/python:
	$(KLAYOUT_PYTHON) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install -q gdstk

layout: $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python layout/tia_core.py

layout-png: layout
	$(KLAYOUT_PYTHON) doc/render_layout.py

# --- simulation and sign-off --------------------------------------------------------------
sim: layout
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER)

test:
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
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
