# nimble-swing build and sign-off
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CELLS := $(sort $(patsubst cells/%/sizes.toml,%,$(wildcard cells/*/sizes.toml)))
CONFIGS := signoff/lowswing.toml signoff/lowswing_clc.toml

.PHONY: all venv loop yield cells decks lib views bench study test pinaccess block timing signoff pending check clean

all: cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml constraints.txt
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -c constraints.txt -e '.[test]'
	touch $@

# the sizing loop: N candidates of CELL, JOBS at once, into build/loop, runs/loop and cells/CELL
loop: venv
	@test -n "$(CELL)" -a -n "$(N)" || { echo "make loop needs CELL=... and N=..." >&2; exit 2; }
	$(PYTHON) -m nimbleswing.loop $(CELL) --count $(N) --jobs $(JOBS)

# layout yield: N points of CELL's ranges laid out once each, checked in DRC and
# pin access, into build/yield and runs/loop/yield.md; LABEL is before or after
LABEL ?= after
yield: venv
	@test -n "$(CELL)" -a -n "$(N)" || { echo "make yield needs CELL=... and N=..." >&2; exit 2; }
	$(PYTHON) -m nimbleswing.layout_yield $(CELL) --count $(N) --jobs $(JOBS) --label $(LABEL)

# every cell with a sizes.toml, rebuilt into build/
JOBS ?= 2
cells: venv decks
	$(PYTHON) -m nimbleswing.layout --jobs $(JOBS) $(CELLS)

# Liberty of every cell at tt and ss in both configurations from the extracted
# cells, then the Verilog models with their specify blocks from those tables
lib: cells
	$(PYTHON) -m nimbleswing.characterise --jobs $(JOBS)
	$(PYTHON) -m nimbleswing.verilog --out build/verilog build/lib/*.lib

# the benchmark decks that signoff's [[bench]] entries run, from their generator
decks: venv
	$(PYTHON) -m nimbleswing.bench decks --out build/benches

# the review's benchmark on extracted netlists at tt, ss and ss_cold into runs/bench
bench: cells
	$(PYTHON) -m nimbleswing.bench run --jobs $(JOBS)

# the SSDLC pair's DC levels, thresholds and slow-corner bit times into runs/ssdlc
study: cells
	$(PYTHON) -m nimbleswing.study --jobs $(JOBS)

# copy rebuilt views over the committed ones after a deliberate change
views: lib
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/ && \
	  cp build/cells/$$cell/$$cell.cdl build/cells/$$cell/$$cell.sp build/verilog/$$cell/$$cell.v cells/$$cell/; \
	done
	mkdir -p lib && cp build/lib/*.lib lib/
	cp build/benches/bench_*.sp benches/

test: venv
	$(PYTHON) -m pytest -q

# OpenROAD's pin access on every rebuilt cell, in one row between kit cells
pinaccess: venv
	$(PYTHON) -m nimbleswing.pinaccess --jobs $(JOBS) $(foreach cell,$(CELLS),build/lef/$(cell).lef)

# the bus block placed and routed by the flow in FLOW_HOME into build/block,
# with its own checks of run length, wire load and supplies (doc/block.rst);
# it reads the committed LEF and Liberty and the GDS that make cells builds
block: venv
	$(PYTHON) -m nimbleswing.block --jobs $(JOBS)

# OpenSTA at tt and ss on the routed block's own SPEF, then ngspice against it
# at one bit of each pair (doc/block.rst); it reads what make block leaves
timing: venv
	@status=0; $(PYTHON) -m nimbleswing.blocktiming || status=$$?; \
	$(PYTHON) -m nimbleswing.blockspice || status=$$?; exit $$status

# both configurations run whole; the target fails if either ends in SIGNOFF FAIL
signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff-$$name.txt 2>&1 || status=1; \
	  cat build/signoff-$$name.txt; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the README's test command: signoff/pending is printed whatever the verdict;
# the block and its timing come after the cells and before signoff, whose
# routed check reads the block
check: test cells lib
	@status=0; $(MAKE) --no-print-directory pinaccess || status=$$?; \
	$(MAKE) --no-print-directory block || status=$$?; \
	$(MAKE) --no-print-directory timing || status=$$?; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
