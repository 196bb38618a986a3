# ==============================================================================
# Makefile  benches, tables, tests and sign-off of pufstacklna
# ==============================================================================

CONFIG  := signoff/pufstacklna.toml
BENCHES := sparam noise stability compression vce function trim
PYTHON  ?= python3

.PHONY: all tables plots test pytest signoff pending clean

# ------------------------------------------------------------------------------
# Typical-corner benches and their table
# ------------------------------------------------------------------------------
all:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  cat build/signoff/pufstacklna.sim.$$bench/spec/table.md; echo; \
	done

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# The CSV files are committed; a rebuild that changes them fails.
tables:
	$(PYTHON) tables/make_tables.py
	git diff --exit-code -- tables/*.csv

# ------------------------------------------------------------------------------
# Curves at the typical corner
# ------------------------------------------------------------------------------
plots:
	signoff sim $(CONFIG) sparam noise --corner tt -j 2 --out build/plots
	$(PYTHON) doc/plot_curves.py

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: tables pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
