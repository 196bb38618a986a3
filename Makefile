# ==============================================================================
# Makefile  benches, tables, tests and sign-off of pufstacklna
# ==============================================================================

CONFIG    := signoff/pufstacklna.toml
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES   := sparam noise stability compression vce function trim
CROSSINGS := fast_hot_low,slow_cold_high,slow_cold_fast_passives,fast_cold_slow_passives,slow_hot_fast_passives

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Every target runs in a virtual environment of its own under build/, so a
# fresh clone needs nothing installed by hand beyond the machine's tools.
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
PACKAGES := numpy pytest matplotlib klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tables plots crossings test pytest rules signoff pending clean venv

# ------------------------------------------------------------------------------
# Typical-corner benches and their table
# ------------------------------------------------------------------------------
all: venv layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/typical
	@cat build/typical/spec/table.md

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir $(PACKAGES)
	$(PYTHON) -m pip install -q --no-cache-dir -e .
	touch $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# The CSV files are committed; a rebuild that changes them fails.
tables: venv
	$(PYTHON) tables/make_tables.py
	git diff --exit-code -- tables/*.csv

# ------------------------------------------------------------------------------
# Curves at the typical corner
# ------------------------------------------------------------------------------
plots: venv layout
	signoff sim $(CONFIG) sparam noise --corner tt -j 2 --out build/plots
	$(PYTHON) doc/plot_curves.py

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------
# Every bench once, nominal, at the corners of crossings/crossings.toml.
crossings: venv layout
	signoff sim crossings/crossings.toml $(BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The GDS is built from the script and never committed.
.PHONY: layout layout-plot
layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py layout/canvas.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/lna_core.py -rd out=$@

layout-plot: layout
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=build/gds/lna_core.gds \
	  -rd out=doc/layout.png

# LU.b and the wide-line spacing rules, measured by the project's own script
rules: venv layout
	$(PYTHON) -m pufstacklna.layout_rules build/gds/lna_core.gds --cell lna_core

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: tables pytest rules signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: venv layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
