# ==============================================================================
# Makefile  benches, tables, tests and sign-off of pufstacklna
# ==============================================================================

CONFIG    := signoff/pufstacklna.toml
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

.PHONY: all tables plots crossings test pytest signoff pending clean venv

# ------------------------------------------------------------------------------
# Typical-corner benches and their table
# ------------------------------------------------------------------------------
all: venv
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  cat build/signoff/pufstacklna.sim.$$bench/spec/table.md; echo; \
	done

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
plots: venv
	signoff sim $(CONFIG) sparam noise --corner tt -j 2 --out build/plots
	$(PYTHON) doc/plot_curves.py

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------
# Every bench once, nominal, at the corners of crossings/crossings.toml.
crossings: venv
	signoff sim crossings/crossings.toml $(BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: tables pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
