# jolrange_tia: build, simulate, test and sign off the receive channel.
#   make tables                    gm/ID tables of the kit's devices at tt (build/tables/)
#   make sim BENCH=ac CORNER=tt    one bench at one corner, through `signoff sim`
#   make test                      pytest of the measurement scripts and the table builder
#   make signoff                   `signoff run` on every configuration in signoff/
#   make check                     the project's test command: make test, then make signoff
PYTHON ?= python3
BENCH ?= ac
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
export OMP_NUM_THREADS := 1

.PHONY: tables sim test signoff check clean

tables:
	$(PYTHON) sizing/gmid.py --out build/tables

sim:
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

clean:
	rm -rf build
