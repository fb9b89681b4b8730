# Birdiv flow. `make` builds the tool and the whole library into build/;
# `make test` proves it (DRC, LVS, views, damage tests).
SHELL     := /bin/bash
PYTHON    ?= python3
VENV      := .venv
BUILD     := build
TEMPLATE  := tall12
CELLS     := $(shell grep -v '^\s*\#' cells/LIBRARY | grep -v '^\s*$$')
BIRDIV    := $(BUILD)/tool/birdiv
JOBS      ?= $(shell nproc)

.PHONY: all tool library views test bench clean
all: library

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

Z3_DIR = $(shell $(VENV)/bin/python -c 'import z3, os; print(os.path.dirname(z3.__file__))')

tool: $(VENV)/.stamp
	cmake -S . -B $(BUILD)/tool -DZ3_DIR=$(Z3_DIR) > /dev/null
	cmake --build $(BUILD)/tool -j $(JOBS)

# Place at the narrowest width first; a cell the router cannot finish is
# placed again with its blocks arranged the other way, then one slot wider
# (spread), up to three times.
$(BUILD)/%.gds: cells/%.net tool
	@for spread in 0 1 2 3; do for blocks in gather compact; do \
	  $(BIRDIV) place $< --template $(TEMPLATE) -o $(BUILD) --spread $$spread --blocks $$blocks && \
	  $(BIRDIV) route $(BUILD)/$*.place && exit 0; \
	done; done; echo "birdiv: $* did not route at any spread" >&2; exit 1

$(BUILD)/$(TEMPLATE).tech.lef: tech/$(TEMPLATE).tech tool
	$(BIRDIV) techlef --template $(TEMPLATE) -o $@

library: tool $(BUILD)/$(TEMPLATE).tech.lef $(CELLS:%=$(BUILD)/%.gds)
	$(VENV)/bin/python verify/cells_report.py --build $(BUILD) --out reports/cells.md
	$(VENV)/bin/python verify/cell_docs.py

# The committed LEF views (lef/) are what the flow regenerates; a test
# compares them. Refresh them here after an intended change.
views: library
	mkdir -p lef
	cp $(BUILD)/$(TEMPLATE).tech.lef $(CELLS:%=$(BUILD)/%.lef) lef/

test: library
	$(VENV)/bin/python -m pytest -n $(JOBS) tests

bench: library
	$(VENV)/bin/python verify/bench.py --birdiv $(BIRDIV) --build $(BUILD)

clean:
	rm -rf $(BUILD)
