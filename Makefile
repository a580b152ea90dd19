# ----------------------------------------------------------------------------
# Makefile    build, run and test targets of ilmref
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables layout picture run test signoff generator split clean

all: tables layout

# python packages
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# gm/ID and PNP tables from ngspice sweeps
tables: deps
	$(PYTHON) scripts/sizing_tables.py build/tables

# hard cell GDS from the gdstk script
layout: deps
	$(PYTHON) layout/ilmref.py build/gds/ilmref.gds

# small PNG of the drawn cell for the docs
picture: layout
	$(PYTHON) scripts/layout_png.py build/gds/ilmref.gds ilmref doc/ilmref_layout.png

# typical reference: Vref and supply current at tt
run: deps layout
	$(SIGNOFF) sim signoff/ilmref.toml op --corner tt --samples 0

# measurement and script tests
test: deps
	$(PYTHON) -m pytest -q tests

# generator current against temperature at tt
generator: deps
	$(SIGNOFF) sim signoff/ilmref.toml generator --corner tt --samples 0 --schematic

# current split of generator, mirror and core at tt (schematic)
split: deps
	$(SIGNOFF) sim signoff/ilmref.toml split --corner tt --samples 0 --schematic

# every sign-off configuration, whole
signoff: deps layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
