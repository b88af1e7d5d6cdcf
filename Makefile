# odemux: generator library for the SMILE baseband analog demultiplexer (IHP SG13G2).
# make setup                    the virtual environment .venv with the package (scripts/setup.sh)
# make signoff CELL=switch      the whole chain for one cell; PARAMS=file signs off given sizes
# make characterise CELL=...    the schematic part: sizing, netlists, benches, spec, datasheet
# make corners CELL=switch      schematic benches over the full corner set on parallel workers
# make mc CELL=ota RUNS=200     the cell's Monte Carlo alone (RUNS default: the spec's 40; same seed rule)
# make size CELL=switch         the sizing report; PARAMS_OUT=file also writes the sized params
# make cases CELL=switch        regenerate the committed stimuli in tests/cases/
# make unmet                    the one list: figures not yet met, deliverables of the specification not yet built (CHECK=1: audit the ledger)
# make test                     the test suite
# make mutations                plant each bug of tests/mutations.yaml in a scratch copy, one at a time, and print caught or
#                               survived per bug (outside CI; ONLY="id ..." picks bugs, MUTATION_JOBS=N runs N at once)
# SPEC=file picks another spec file, BUILD=dir another build folder. odemux exits 0 (met), 1 (a spec, DRC, LVS or layout miss) or
# 2 (bad input or a tool error); make shows that code as "odemux exit N" and its own "Error N"
# (GNU make itself exits 2 whenever a recipe fails).

CELL ?= switch
PARAMS ?=
PARAMS_OUT ?=
SPEC ?=
SET ?= full
RUNS ?=
CHECK ?=
BUILD ?=
WORKERS ?= $(shell nproc)
TEST_WORKERS ?= 4
MUTATION_JOBS ?= 2
ONLY ?=
VENV := .venv
ODEMUX := $(VENV)/bin/odemux
OPTIONS = --workers $(WORKERS) $(if $(SPEC),--spec $(SPEC)) $(if $(BUILD),--build $(BUILD))

# Run odemux and keep its exit code in make's error line.
define odemux
	@$(ODEMUX) $(1) || { rc=$$?; echo "odemux exit $$rc" >&2; exit $$rc; }
endef

.PHONY: setup signoff characterise corners mc size cases unmet test mutations clean

setup:
	bash scripts/setup.sh

$(ODEMUX):
	@echo "odemux is not set up in this checkout: run 'bash scripts/setup.sh' first" >&2; exit 2

signoff: $(ODEMUX)
	$(call odemux,signoff $(CELL) $(OPTIONS) $(if $(PARAMS),--params $(PARAMS)))

characterise: $(ODEMUX)
	$(call odemux,characterise $(CELL) $(OPTIONS) $(if $(PARAMS),--params $(PARAMS)))

corners: $(ODEMUX)
	$(call odemux,corners $(CELL) $(OPTIONS) --set $(SET) $(if $(PARAMS),--params $(PARAMS)))

mc: $(ODEMUX)
	$(call odemux,mc $(CELL) $(OPTIONS) $(if $(RUNS),--runs $(RUNS)) $(if $(PARAMS),--params $(PARAMS)))

size: $(ODEMUX)
	$(call odemux,size $(CELL) $(OPTIONS) $(if $(PARAMS_OUT),--write-params $(PARAMS_OUT)))

cases: $(ODEMUX)
	$(call odemux,cases $(CELL) $(if $(SPEC),--spec $(SPEC)))

unmet: $(ODEMUX)
	$(call odemux,unmet $(if $(SPEC),--spec $(SPEC)) $(if $(CHECK),--check))

test: $(ODEMUX)
	$(VENV)/bin/python -m pytest -q -n $(TEST_WORKERS) --dist loadfile

mutations: $(ODEMUX)
	$(VENV)/bin/python tests/mutations.py --jobs $(MUTATION_JOBS) $(if $(ONLY),--only $(ONLY))

clean:
	rm -rf build
