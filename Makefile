# ==============================================================================
# Makefile  benches, tables, tests and sign-off of pufstacklna
# ==============================================================================

CONFIG    := signoff/pufstacklna.toml
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES   := sparam noise stability compression vce function sleep wake wake_slept wake_cold blocker blocker_stress blocker_substrate trim model
CROSSINGS := fast_hot_low,slow_cold_high,slow_cold_fast_passives,fast_cold_slow_passives,slow_hot_fast_passives,fast_hot_high

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Every target runs in a virtual environment of its own under build/, so a
# fresh clone needs nothing installed by hand beyond the machine's tools.
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
PACKAGES := numpy scipy scikit-rf pytest matplotlib klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all tables plots crossings test pytest rules signoff pending clean venv model

# ------------------------------------------------------------------------------
# Typical-corner benches and their table
# ------------------------------------------------------------------------------
# A row that signoff sim prints as missed fails the target unless
# signoff/pending holds it; a row in any other state, or no row, fails it.
all: venv layout model
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/typical \
	  > build/typical.log 2>&1 || status=$$?; cat build/typical.log; \
	cat build/typical/spec/table.md || exit 1; \
	[ $$status -eq 0 ] || awk -f tools/open_rows.awk signoff/pending build/typical.log

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir $(PACKAGES)
	$(PYTHON) -m pip install -q --no-cache-dir -e .
	touch $@

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
# OpenVAF compiles the Verilog-A source; the OSDI file is never committed.
model: build/models/lna.osdi

build/models/lna.osdi: models/lna.va
	mkdir -p build/models
	openvaf models/lna.va -o $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# The CSV files are committed; a rebuild that changes them fails.
tables: venv
	$(PYTHON) tables/make_tables.py
	git diff --exit-code -- tables/*.csv

# ------------------------------------------------------------------------------
# Curves at the CI corners
# ------------------------------------------------------------------------------
plots: venv layout
	signoff sim $(CONFIG) sparam noise --corner tt,slow_cold,slow_hot,fast_cold \
	  -j 4 --out build/plots
	$(PYTHON) doc/plot_curves.py

# ------------------------------------------------------------------------------
# Model sweeps, outside CI
# ------------------------------------------------------------------------------
# The model bench's cards at four corners, then the model alone in
# build/sweeps; each target writes a record build/sweeps/TARGET.txt.
.PHONY: model-fit two-tone trim-sweep
COMMA         := ,
SWEEP_CORNERS := tt,slow_cold,slow_hot,fast_cold
MODEL_CARDS   := $(patsubst %,build/model/spec/model/%/lna_model.inc,\
                   $(subst $(COMMA), ,$(SWEEP_CORNERS)))
MODEL_INPUTS  := build/models/lna.osdi build/gds/lna_core.gds \
                 benches/model.py benches/fixture.sp pufstacklna/model.py \
                 pufstacklna/twotone.py pufstacklna/compression.py \
                 $(wildcard circuit/*.sp models/*.sp) \
                 signoff/pufstacklna.toml signoff/pufstacklna.limits.toml
SWEEPS        := $(PYTHON) -m pufstacklna.sweeps --corner $(SWEEP_CORNERS)

$(MODEL_CARDS) &: $(MODEL_INPUTS) | venv
	signoff sim $(CONFIG) model --corner $(SWEEP_CORNERS) -j 3 --out build/model

# S-parameters of model and transistors, doc/model_fit.png
model-fit: venv $(MODEL_CARDS)
	$(SWEEPS) model-fit

# doc/two_tone.png
two-tone: model-fit
	$(SWEEPS) two-tone

# doc/trim_sweep.png
trim-sweep: model-fit
	$(SWEEPS) trim-sweep

# The transistors' own two-tone sweep at 4 GHz at tt and slow_cold, which
# checks the model's cubic term; each run of the sweep is 30 s to a minute.
.PHONY: two-tone-transistors
two-tone-transistors: venv layout model
	signoff sim records/records.toml two_tone_transistors --corner tt,slow_cold \
	  -j 2 --out build/records
	grep -h "corner\|^sweep\|iip3" \
	  build/records/spec/two_tone_transistors/*/command.log

# ------------------------------------------------------------------------------
# Blocker rating, outside CI
# ------------------------------------------------------------------------------
# The staircase of benches/blocker_rating.sp at each blocker frequency and
# the four CI corners, at 1.89 V; build/blocker/rating.txt lists each run's
# rating in dBm, lowest first. A run without a rating fails the target.
.PHONY: blocker-rating
BLOCKER_FREQS := 2.4e9,3.1e9,5.5e9,10.6e9
blocker-rating: venv layout
	signoff sim records/records.toml blocker_rating --corner $(SWEEP_CORNERS) \
	  --at vdd=1.89 --at bfreq=$(BLOCKER_FREQS) -j 4 --out build/blocker
	@rm -f build/blocker/ratings.txt; \
	for log in build/blocker/spec/blocker_rating/*/run.log; do \
	  rating=$$(awk '$$1 == "rating_dbm" {print $$3}' $$log); \
	  [ -n "$$rating" ] || { echo "$$log: no rating" >&2; exit 1; }; \
	  echo "$$rating $$(basename $$(dirname $$log))" >> build/blocker/ratings.txt; \
	done
	sort -g build/blocker/ratings.txt > build/blocker/rating.txt
	@cat build/blocker/rating.txt

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------
# Every bench once, nominal, at the corners of crossings/crossings.toml.
crossings: venv layout
	signoff sim crossings/crossings.toml $(BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# ------------------------------------------------------------------------------
# Rows on the rc extraction, outside CI
# ------------------------------------------------------------------------------
# Every bench at the four CI corners on the core extracted with wire
# resistance (extraction/rc.toml) and with capacitance only, then
# doc/extraction.rst from both. Rows with mismatch samples run them, the
# rest once, nominal. On rc the whole record takes four to five hours on
# eight cores; start it in the background. Each bench on each extraction is
# one run in build/extraction/SIDE/BENCH, kept once its spec/table.md is
# written, so a record that stops resumes with the runs it lacks, and a
# changed deck or script reruns only its own bench. Two runs
# go at a time, each with RECORD_JOBS simulations.
# Missed rows do not stop the record; the script fails on any figure or
# status that a run did not give, and copies each status from signoff.
# A part of it: RECORD_BENCHES=sparam RECORD_CORNERS=tt
# RECORD_DOC=build/extraction/extraction.rst.
.PHONY: rc-record record-runs
RECORD_BENCHES := function trim vce compression noise sparam model stability
RECORD_CORNERS := $(SWEEP_CORNERS)
RECORD_DOC     := doc/extraction.rst
RECORD_JOBS    := 4
# Shared inputs, then each run's own deck or script.
RECORD_INPUTS  := build/models/lna.osdi build/gds/lna_core.gds \
                  benches/fixture.sp $(wildcard benches/*.inc) \
                  $(wildcard circuit/*.sp models/*.sp) \
                  $(filter-out pufstacklna/extraction.py,$(wildcard pufstacklna/*.py)) \
                  signoff/pufstacklna.toml signoff/pufstacklna.limits.toml
RECORD_BENCH    = $(wildcard benches/$*.sp benches/$*.py)
RECORD_RC      := $(RECORD_BENCHES:%=build/extraction/rc/%/spec/table.md)
RECORD_C       := $(RECORD_BENCHES:%=build/extraction/c/%/spec/table.md)

rc-record: venv layout model
	$(MAKE) -j 2 record-runs
	$(PYTHON) -m pufstacklna.extraction \
	  --c $(RECORD_C:table.md=values.csv) --rc $(RECORD_RC:table.md=values.csv) \
	  --benches "$(RECORD_BENCHES)" --corners $(RECORD_CORNERS) --out $(RECORD_DOC)

record-runs: $(RECORD_RC) $(RECORD_C)

.SECONDEXPANSION:
build/extraction/rc/%/spec/table.md: $(RECORD_INPUTS) $$(RECORD_BENCH) extraction/rc.toml
	-signoff sim extraction/rc.toml $* --corner $(RECORD_CORNERS) \
	  -j $(RECORD_JOBS) --out build/extraction/rc/$*

build/extraction/c/%/spec/table.md: $(RECORD_INPUTS) $$(RECORD_BENCH)
	-signoff sim $(CONFIG) $* --corner $(RECORD_CORNERS) \
	  -j $(RECORD_JOBS) --out build/extraction/c/$*

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The GDS is built from the script, and its LEF abstract from the GDS and
# the ports of signoff/lna_core.toml; neither is committed.
.PHONY: layout layout-plot
layout: build/gds/lna_core.gds build/gds/lna_core.lef

build/gds/lna_core.gds: layout/lna_core.py layout/canvas.py
	mkdir -p build/gds
	$(KLAYOUT) -r layout/lna_core.py -rd out=$@ -rd table=1

build/gds/lna_core.lef: build/gds/lna_core.gds pufstacklna/lef.py signoff/lna_core.toml | venv
	$(PYTHON) -m pufstacklna.lef $< --cell lna_core --out $@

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
signoff: venv layout model
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
