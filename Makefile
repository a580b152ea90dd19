# ----------------------------------------------------------------------------
# Makefile    build, run and test targets of ilmref
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables run test signoff generator clean

all: tables

# python packages
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID and PNP tables from ngspice sweeps
tables: deps
	$(PYTHON) scripts/sizing_tables.py build/tables

# typical reference: Vref and supply current at tt
run: deps
	$(SIGNOFF) sim signoff/ilmref.toml op --corner tt --samples 0

# measurement and script tests
test: deps
	$(PYTHON) -m pytest -q tests

# generator current against temperature at tt
generator: deps
	$(SIGNOFF) sim signoff/ilmref.toml generator --corner tt --samples 0

# every sign-off configuration, whole
signoff: deps
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
