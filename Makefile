# odemux: generator library for the SMILE baseband analog demultiplexer (IHP SG13G2).
# make setup               install the package, test tools and apt tools
# make signoff CELL=switch the whole chain for one cell (exits non-zero on any miss)
# make corners CELL=switch schematic benches over the full corner set on parallel workers
# make cases CELL=switch   regenerate the committed stimuli in tests/cases/
# make test                the test suite

CELL ?= switch
PYTHON ?= python3
WORKERS ?= $(shell nproc)
TEST_WORKERS ?= 4
export PDK := ihp-sg13g2

.PHONY: setup signoff corners size cases unmet test clean

setup:
	bash scripts/setup.sh

signoff:
	$(PYTHON) -m odemux --workers $(WORKERS) signoff $(CELL)

corners:
	$(PYTHON) -m odemux --workers $(WORKERS) corners $(CELL) --set full

size:
	$(PYTHON) -m odemux size $(CELL)

cases:
	$(PYTHON) -m odemux cases $(CELL)

unmet:
	$(PYTHON) -m odemux unmet

test:
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile

clean:
	rm -rf build
