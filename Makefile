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
# Stages run in parallel (cells place and route side by side). Output is not
# synchronised: with --output-sync make holds a command's output until that
# command ends, and characterisation would print nothing for many minutes.
MAKEFLAGS += -j$(JOBS)

.PHONY: all tool layouts extraction block library views test bench clean unmet release
all: library

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

Z3_DIR = $(shell $(VENV)/bin/python -c 'import z3, os; print(os.path.dirname(z3.__file__))')
TOOL_SOURCES := CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.h')
GDS       := $(CELLS:%=$(BUILD)/%.gds)
EXT_STAMP := $(BUILD)/ext/.stamp
CORNERS   := $(shell awk '$$1 == "corner" {print $$2}' tech/sg13g2.corners)
CHAR_STAMPS := $(CORNERS:%=$(BUILD)/liberty/.%.stamp)

# Each stage is a file target, so a second `make` redoes only what changed.
tool: $(BIRDIV)
$(BIRDIV): $(VENV)/.stamp $(TOOL_SOURCES)
	cmake -S . -B $(BUILD)/tool -DZ3_DIR=$(Z3_DIR) > /dev/null
	cmake --build $(BUILD)/tool -j $(JOBS)
	touch $@

# Place at the narrowest width first; a cell the router cannot finish is
# placed again with its blocks arranged the other way, then one slot wider
# (spread), up to three times. A netlist that names its arrangement
# (`* birdiv: blocks cross 2`, as div23_tmr_x1) is placed that way first.
$(BUILD)/%.gds: cells/%.net $(BIRDIV) tech/$(TEMPLATE).tech
	@if grep -q '^\* birdiv: blocks' $<; then \
	  $(BIRDIV) place $< --template $(TEMPLATE) -o $(BUILD) && $(BIRDIV) route $(BUILD)/$*.place && exit 0; \
	fi; \
	for spread in 0 1 2 3; do for blocks in gather compact; do \
	  $(BIRDIV) place $< --template $(TEMPLATE) -o $(BUILD) --spread $$spread --blocks $$blocks && \
	  $(BIRDIV) route $(BUILD)/$*.place && exit 0; \
	done; done; echo "birdiv: $* did not route at any spread" >&2; exit 1

$(BUILD)/$(TEMPLATE).tech.lef: tech/$(TEMPLATE).tech $(BIRDIV)
	$(BIRDIV) techlef --template $(TEMPLATE) -o $@

# Stages by name, so .ci/run can time each (reports/ci.md).
layouts: $(GDS) $(BUILD)/$(TEMPLATE).tech.lef
extraction: $(EXT_STAMP)

# Every cell is extracted with Magic and characterised in ngspice at every
# corner of tech/sg13g2.corners into build/liberty/ (make views commits it).
$(EXT_STAMP): $(GDS) extract/extract.py extract/extract.tcl
	$(BIRDIV) extract $(CELLS) --kit sg13g2_dfrbp_1 --kit sg13g2_inv_1
	touch $@

# The Liberty depends on the characterisation's own modules only, so a
# datasheet or ftoggle edit does not re-characterise the library. One
# session per corner (`make char-typ` runs one alone).
CHAR_SOURCES := char/char.py char/cells.py char/liberty.py char/measure.py sim/spice.py sim/cores.py \
                sim/textfile.py verify/cellinfo.py
$(BUILD)/liberty/.%.stamp: $(EXT_STAMP) $(CHAR_SOURCES) tech/sg13g2.corners
	$(BIRDIV) char --corner $* --build $(BUILD) --jobs $(JOBS)
	touch $@
$(CORNERS:%=char-%): char-%: $(BUILD)/liberty/.%.stamp
.PHONY: $(CORNERS:%=char-%)

# The demonstrator block (block/README.md): every row cell placed and routed
# by OpenROAD from the library's LEFs and the committed typ Liberty, merged
# with the cell layouts; tests/test_block.py signs it off.
BLOCK_GDS := $(BUILD)/block/demo89.gds
$(BLOCK_GDS): $(GDS) $(BUILD)/$(TEMPLATE).tech.lef liberty/birdiv_typ_1p20V_25C.lib \
              $(wildcard block/*.v block/*.tcl block/*.py block/*.sdc)
	$(PYTHON) block/run.py --no-checks --threads $(JOBS)
block: $(BLOCK_GDS)

# The cells report runs the kit's DRC and LVS of every cell; a file target,
# so that `make test` after `make` does not run them again.
CELLS_REPORT := $(BUILD)/cells_report.stamp
$(CELLS_REPORT): $(BUILD)/$(TEMPLATE).tech.lef $(CHAR_STAMPS) $(BLOCK_GDS) verify/cells_report.py \
                 verify/cell_docs.py $(CELLS:%=cells/%.net)
	$(VENV)/bin/python verify/cells_report.py --build $(BUILD) --out reports/cells.md
	$(VENV)/bin/python verify/cell_docs.py
	touch $@
library: $(CELLS_REPORT)

# The committed LEF and Liberty views (lef/, liberty/) are what the flow
# regenerates; tests compare them. Refresh them here after an intended change.
views: library
	mkdir -p lef liberty
	cp $(BUILD)/$(TEMPLATE).tech.lef $(CELLS:%=$(BUILD)/%.lef) lef/
	cp $(BUILD)/liberty/*.lib liberty/

# The tests record each outcome (JUnit XML, build/tests.xml), then the list
# of what is not met (spec/, verify/unmet.py) is printed: a check of the
# brief counts as built only when every case of its tests passed in this
# run. The list does not fail the run; a failing test does, and so does a
# list that cannot be made. Work stealing: a worker that runs out of tests
# takes some of another's queue, so a long test late in a queue (the block's
# DRC) does not leave cores idle at the end.
test: library
	@rm -f $(BUILD)/tests.xml
	@$(VENV)/bin/python -m pytest -n $(JOBS) --dist worksteal --junitxml=$(BUILD)/tests.xml tests; rc=$$?; \
	  $(PYTHON) verify/unmet.py --test-results $(BUILD)/tests.xml || rc=$$?; exit $$rc

# One line per target or brief item that the committed measurements (and
# the last make test's outcomes) do not meet (UNMET ...), then the count.
unmet:
	@$(PYTHON) verify/unmet.py

# A release archive in build/release/, refused while the list holds a row;
# after the tests, whose outcomes the list reads.
release: test
	$(PYTHON) verify/release.py --build $(BUILD)

bench: library
	$(VENV)/bin/python verify/bench.py --birdiv $(BIRDIV) --build $(BUILD)

clean:
	rm -rf $(BUILD)

# Verilog models and CDL view (docs/verilog.md). `make cdl` rewrites
# cdl/birdiv.cdl from cells/*.net (a test checks it is current); `make
# verilog` compiles verilog/birdiv.v with Icarus, where any warning fails;
# `make equiv` compares the models with the extracted netlists (build/ext,
# re-extracted when older than the GDS) at typ and slow.
.PHONY: cdl verilog equiv
cdl:
	$(PYTHON) cdl/make_cdl.py

verilog:
	@for g in -g2012 -g2005; do out=$$(iverilog $$g -Wall -o /dev/null verilog/birdiv.v 2>&1); \
	  if [ -n "$$out" ]; then echo "$$out"; exit 1; fi; done; echo "verilog/birdiv.v: iverilog -Wall clean"

equiv:
	$(PYTHON) verify/equiv.py -j $(JOBS)

# birdiv ftoggle (issue 4, issue 13): the highest input rate at which each
# divider cell (and each register with D toggling) still divides, on Magic
# extractions, on the standard bench of spec/bench.toml (two kit sg13g2_inv_1
# into the clock pin, 5 fF load), against the kit's dfrbp_1 as a toggle.
# Writes reports/ftoggle.md and reports/ftoggle.json (committed); plots in
# build/ftoggle/.
FTOGGLE_CELLS := tspc_tgl_x1 tmr_tspc_tgl_x1 div23_x1 div23_tmr_x1 tspc_dff_x1 tmr_tspc_dff_x1
.PHONY: ftoggle
ftoggle: library
	$(PYTHON) extract/extract.py $(FTOGGLE_CELLS) --kit sg13g2_dfrbp_1 --kit sg13g2_inv_1
	$(PYTHON) char/ftoggle.py --all --corner typ,slow --out reports/ftoggle.md

# Datasheets (docs/datasheets/, committed) from the committed Liberty files,
# reports/ftoggle.json, reports/qcrit.json and fresh power runs; plots in
# build/datasheets/. Run after `make views` and `make ftoggle`.
.PHONY: datasheets
datasheets:
	$(PYTHON) char/datasheet.py --build $(BUILD)

# The strike protocol and critical charge (issue 13, docs/inject.md, numbers in
# spec/bench.toml): each TMR cell's rated clock (stepping down from its
# standard-bench fmax until every strike on every copy node passes), then every
# register's Qcrit table beside the kit toggle's: reports/qcrit.md and
# reports/qcrit.json (committed). Hours on 8 cores; run after `make ftoggle`.
# Then each TMR copy's unstruck swing at the tables' clocks (reports/swing.json).
.PHONY: qcrit
qcrit: library
	$(PYTHON) inject/inject.py --report --corner typ,slow
	$(PYTHON) inject/inject.py --swing --corner typ,slow
