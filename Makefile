SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds $(PDK))
endif

VENV := .venv
PYTHON := $(VENV)/bin/python
# klayout-pex 0.6.12 runs on Python 3.12 only, so it has a venv of its own.
KPEX_VENV := .venv-kpex
KPEX := $(KPEX_VENV)/bin/kpex
BUILD := $(PYTHON) -m gaunt.build
SOURCES := $(wildcard gaunt/*.py gaunt/*/*.py gaunt/templates/*.j2)
# What a layout is drawn from; netlist templates and measurement scripts are left out, so that a
# fault in them does not redraw every GDS.
LAYOUT_SOURCES := $(wildcard gaunt/build.py gaunt/params.py gaunt/mapping.py gaunt/devices.py gaunt/gds.py \
  gaunt/tech/*.py gaunt/primitives/*.py)
# A primitive's netlists come from gaunt.build, which imports neither the blocks nor the measurements, and
# from the templates other than the core's.
PRIMITIVE_SOURCES := $(LAYOUT_SOURCES) gaunt/__init__.py gaunt/netlist.py $(filter-out gaunt/templates/amux_core.spice.j2 \
  gaunt/templates/bench_%.sp.j2 gaunt/templates/clocked_run.sp.j2,$(wildcard gaunt/templates/*.j2))

PRIMITIVES := $(basename $(notdir $(wildcard designs/primitives/*.yaml)))
SCHEMATICS := $(PRIMITIVES:%=cells/%.spice)
BENCHES := $(PRIMITIVES:%=benches/primitives/%.sp)
LAYOUTS := $(PRIMITIVES:%=build/gds/%.gds) build/gds/amux_core.gds
PICTURES := $(PRIMITIVES:%=doc/img/%.png) doc/img/amux_core.png
CORE := designs/amux_core/design.yaml
CORE_BENCHES := $(patsubst gaunt/templates/bench_%.sp.j2,benches/%.sp,$(wildcard gaunt/templates/bench_*.sp.j2))
CONFIGS := primitives amux_core
# Files whose checks section holds a layout check; a budget alone is read by make parasitics.
CHECKED := $(shell grep -lE '^  (rings|routes|density|paths):' designs/primitives/*.yaml $(CORE))
BUDGETED := $(basename $(notdir $(shell grep -l '^  budget:' designs/primitives/*.yaml)))

BENCH ?= ac
CORNER ?= tt

.PHONY: all views netlists layouts extraction signoff test pytest check-layout pending sim levels results pictures plots \
  hand balance parasitics kpex clean

all: views signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(KPEX_VENV)/installed:
	PYENV_VERSION=3.12.1 python3.12 -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --disable-pip-version-check klayout-pex==0.6.12
	touch $@

# VIEWS
views: netlists layouts extraction

netlists: $(SCHEMATICS) $(BENCHES) cells/amux_core.spice $(CORE_BENCHES)

layouts: $(LAYOUTS)

cells/%.spice: designs/primitives/%.yaml $(PRIMITIVE_SOURCES) | $(VENV)/installed
	$(BUILD) schematic $< $@

benches/primitives/%.sp: designs/primitives/%.yaml $(PRIMITIVE_SOURCES) | $(VENV)/installed
	$(BUILD) bench $< $@

cells/amux_core.spice: $(CORE) $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m gaunt.blocks.amux_core schematic $< $@

benches/%.sp: gaunt/templates/bench_%.sp.j2 $(CORE) $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m gaunt.blocks.amux_core bench:$* $(CORE) $@

build/gds/%.gds: designs/primitives/%.yaml $(LAYOUT_SOURCES) | $(VENV)/installed
	$(BUILD) layout $< $@

build/gds/amux_core.gds: $(CORE) $(LAYOUT_SOURCES) $(wildcard gaunt/blocks/*.py) | $(VENV)/installed
	$(PYTHON) -m gaunt.blocks.amux_core layout $< $@

# Second extraction, capacitance only: the resistance modes of klayout-pex 0.6.12 stop on a cell that
# holds an npn13G2. The old netlist goes first, so that a failed run leaves none behind.
extraction: build/kpex/amux_core.spice

build/kpex/%.spice: build/gds/%.gds | $(KPEX_VENV)/installed
	rm -rf $@ build/kpex/$*
	mkdir -p build/kpex/$*
	$(KPEX) extract --pdk $(PDK) --2.5D --mode CC --threads 1 --gds $< --cell $* \
	  --out-dir build/kpex/$* --out-netlist $@ > build/kpex/$*.log 2>&1 \
	  || { tail -n 40 build/kpex/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "klayout-pex wrote no netlist of $*"; exit 1; }

# SIGN-OFF
signoff: views
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

levels: cells/amux_core.spice
	$(PYTHON) -m gaunt.levels $(CORE) cells/amux_core.spice doc/level_plan.rst

# Run after signoff: the table names the commit that the run was made on. The schematic's figures come
# from signoff sim of every bench of the core on its schematic, because a signoff run that meets every
# row on the extracted netlist keeps none of the schematic's.
CORE_BENCH_NAMES := $(shell awk '/^\[\[bench\]\]/ {getline; sub(/^name = "/, ""); sub(/"$$/, ""); print}' \
  signoff/amux_core.toml)
results:
	signoff sim signoff/amux_core.toml $(CORE_BENCH_NAMES) --schematic --out build/schematic
	$(PYTHON) -m gaunt.results signoff/amux_core.limits.toml doc/results.rst --config signoff/amux_core.toml \
	  --values build/signoff/amux_core/spec/values.csv \
	  --run "signoff run signoff/amux_core.toml, commit $$(git rev-parse --short HEAD)" \
	  --values build/schematic/spec/values.csv \
	  --run "signoff sim signoff/amux_core.toml $(CORE_BENCH_NAMES) --schematic, commit $$(git rev-parse --short HEAD)"

# Pictures of the layouts for the design notes, committed
pictures: $(PICTURES)

doc/img/%.png: build/gds/%.gds gaunt/picture.py | $(VENV)/installed
	$(PYTHON) -m gaunt.picture $< $@

# Bode plots, settle waveforms and PAM4 eyes of the core at each corner, committed, from the last signoff
# run of the core. The schematic's curves are drawn beside them when build/schematic holds a run of
# signoff sim ... --schematic (make results makes one). doc/responses.rst names both runs.
plots: | $(VENV)/installed
	$(PYTHON) -m gaunt.plots build/signoff/amux_core doc/img --config signoff/amux_core.toml \
	  $(if $(wildcard build/schematic/spec/ac),--schematic build/schematic)

# Magic's netlist of the core as signoff extracts it, shared by the targets below and the tests
build/extracted/amux_core.spice: build/gds/amux_core.gds cells/amux_core.spice signoff/amux_core.toml
	signoff extract signoff/amux_core.toml amux_core

# The hand bandwidth against the extracted core, with its output wiring
hand: views build/extracted/amux_core.spice
	$(PYTHON) -m gaunt.hand $(CORE) cells/amux_core.spice --extracted build/extracted/amux_core.spice

# Wiring capacitance of the core's route pairs, the table of doc/amux_core.rst. The table names the commit, so
# the layout's sources must be committed.
balance: views
	@git diff --quiet HEAD -- gaunt designs signoff || { echo "balance: commit gaunt/, designs/ and signoff/ first"; exit 1; }
	signoff extract signoff/amux_core.toml amux_core
	$(PYTHON) -m gaunt.balance $(CORE) build/extracted/amux_core.spice --document doc/amux_core.rst \
	  --run "signoff extract signoff/amux_core.toml amux_core, commit $$(git rev-parse --short HEAD)"

# Wiring capacitance of the core's and the primitives' signal nets against their budgets, the tables of
# doc/amux_core.rst and doc/primitives.rst. The tables name the commit, so the sources must be committed.
parasitics: views
	@git diff --quiet HEAD -- gaunt designs signoff || { echo "parasitics: commit gaunt/, designs/ and signoff/ first"; exit 1; }
	@test -n "$(BUDGETED)" || { echo "parasitics: no primitive's parameter file has a budget"; exit 1; }
	signoff extract signoff/amux_core.toml amux_core
	signoff extract signoff/primitives.toml $(BUDGETED)
	status=0; commit=$$(git rev-parse --short HEAD); \
	$(PYTHON) -m gaunt.parasitics $(CORE) build/extracted/amux_core.spice --document doc/amux_core.rst \
	  --run "signoff extract signoff/amux_core.toml amux_core, commit $$commit" || status=1; \
	$(PYTHON) -m gaunt.parasitics $(foreach cell,$(BUDGETED),designs/primitives/$(cell).yaml build/extracted/$(cell).spice) \
	  --document doc/primitives.rst --run "signoff extract signoff/primitives.toml $(BUDGETED), commit $$commit" \
	  || status=1; \
	exit $$status

# klayout-pex's capacitance against Magic's at a split net (e1p) and a single-node net (x_p)
kpex: views build/extracted/amux_core.spice
	$(PYTHON) -m gaunt.kpex cells/amux_core.spice build/extracted/amux_core.spice build/kpex/amux_core.spice \
	  --net e1p --net x_p

sim: views
	$(PYTHON) -m gaunt.run $(BENCH) --corner $(CORNER)

# LAYOUT CHECKS
check-layout: layouts
	@test -n "$(CHECKED)" || { echo "no parameter file has a checks section"; exit 1; }
	status=0; for file in $(CHECKED); do \
	  cell=$$(sed -n 's/^cell: *//p' $$file); \
	  echo "=== layout checks: $$cell"; \
	  $(PYTHON) -m gaunt.checks build/gds/$$cell.gds $$file || status=1; \
	done; exit $$status

# TESTS
pytest: | $(VENV)/installed
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending

# Each stage prints its time, for the timing table in the README.
test:
	status=0; \
	start=$$SECONDS; $(MAKE) --no-print-directory -j$$(nproc) views || status=1; echo "=== views: $$((SECONDS - start)) s"; \
	start=$$SECONDS; $(MAKE) --no-print-directory pytest || status=1; echo "=== pytest: $$((SECONDS - start)) s"; \
	start=$$SECONDS; $(MAKE) --no-print-directory check-layout || status=1; echo "=== check-layout: $$((SECONDS - start)) s"; \
	start=$$SECONDS; $(MAKE) --no-print-directory hand || status=1; echo "=== hand: $$((SECONDS - start)) s"; \
	start=$$SECONDS; $(MAKE) --no-print-directory kpex || status=1; echo "=== kpex: $$((SECONDS - start)) s"; \
	for config in $(CONFIGS); do \
	  start=$$SECONDS; signoff run signoff/$$config.toml || status=1; \
	  echo "=== signoff $$config: $$((SECONDS - start)) s"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
