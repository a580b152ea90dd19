# ----------------------------------------------------------------------------
# Makefile    build, run and test targets of ilmref
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables layout picture run test signoff generator split psrr trim_change stability model records plots clean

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

# supply rejection and output impedance at tt
psrr: deps layout
	$(SIGNOFF) sim signoff/ilmref.toml psrr --corner tt --samples 0

# trim code changed while running, at tt, ss_cold and ff_hot
trim_change: deps layout
	$(SIGNOFF) sim signoff/ilmref.toml trim_change --corner tt,ss_cold,ff_hot --samples 0

# buffer loop gain and step at 2 and 20 pF, tt, ss_cold and ff_hot
stability: deps layout
	$(SIGNOFF) sim signoff/ilmref.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at cl=2e-12,2e-11

# model against the extracted Vref(T) at tt, as the model row runs it
model: deps layout
	$(SIGNOFF) sim signoff/ilmref.toml model --corner tt --samples 0

# model records at every corner, from block parameters alone
# signoff sim exits 1 here, because it holds model_vref to the typical window
# at every corner. The script fails on any corner that left no model files.
records: deps layout
	-$(SIGNOFF) sim signoff/ilmref.toml model_blocks --corner tt,ss_cold,ff_hot,sf,fs --samples 0 -j 1
	$(PYTHON) scripts/model_records.py build/signoff/ilmref.sim.model_blocks/spec/model_blocks doc/model_records.rst

# datasheet plots from the last sign-off run and the psrr run
plots: deps
	$(PYTHON) scripts/datasheet_plots.py doc

# every sign-off configuration, whole
signoff: deps layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
