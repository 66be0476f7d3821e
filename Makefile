# sg13seq: make builds the library, make test checks it.

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13seq_sdfsbp_1
KIT_FLOPS := sg13g2_dfrbp_1 sg13g2_sdfrbp_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
CELL ?= sg13seq_dfsbp_1
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/scan_chain/base
SWAP_PATCH := tests/cases/scan_chain/swap_two_links.patch
export PDK := ihp-sg13g2

# Each stage prints its wall time and the CPU time of everything that it ran.
STAGE = /usr/bin/time -f "stage $(1): %e s wall, %U s user, %S s system" sh -c '$(2)'

.PHONY: all cell views devices test pytest kitcheck build-all neighbours extract characterise compare upset upset-cell crosscheck liberty-cases block block-report block-bench signoff pending clean

all: build-all extract characterise compare upset views

$(PYTHON): pyproject.toml
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

build-all: $(PYTHON)
	@$(call STAGE,generation,$(PYTHON) tech/measure_devices.py build/tech/devices.toml && $(PYTHON) -m sg13seq all)

# our NWell against the N-type Activ of every kit row cell, and the abutment neighbours
neighbours: $(PYTHON)
	@$(call STAGE,neighbours,$(PYTHON) -m sg13seq.neighbours $(CELLS:%=build/gds/%.gds))

# our cells, and the kit's nearest shipped flops from the kit's GDS and CDL
extract:
	@$(call STAGE,extraction,signoff extract signoff/sg13seq.toml && signoff extract signoff/sg13seq.toml $(KIT_FLOPS))

# Liberty of every corner and the Verilog read from the typical one
characterise: $(PYTHON)
	@$(call STAGE,characterisation,$(PYTHON) -m sg13seq.characterise --cells $(CELLS) \
	    && for corner in $(CORNERS); do $(PYTHON) -m sg13seq.liberty $$corner --cells $(CELLS) --lef build/lef || exit 1; done \
	    && $(PYTHON) -m sg13seq.verilog build/lib/sg13seq_$(TYPICAL).lib build/verilog)

# the kit's nearest flops on our bench, beside our Liberty and the kit's
compare: $(PYTHON)
	@$(call STAGE,kit comparison,$(PYTHON) -m sg13seq.characterise --kit-flops $(KIT_FLOPS) \
	    && $(PYTHON) -m sg13seq.compare $(CORNERS:%=lib/sg13seq_%.lib) --out build/compare/kit_comparison.md)

# critical charge of every node of our cells and of the kit's nearest flops, and its report
upset: $(PYTHON)
	@$(call STAGE,upset study,$(PYTHON) -m sg13seq.upset --cells $(CELLS) $(KIT_FLOPS) \
	    && $(PYTHON) -m sg13seq.upsetreport --cells $(CELLS))

# one cell's study at every corner, as a planted fault's build
upset-cell: $(PYTHON)
	$(PYTHON) -m sg13seq.upset --cells $(CELL)

# one point of every figure that signoff does not simulate, again in plain decks
crosscheck: $(PYTHON)
	@$(call STAGE,cross-check,$(PYTHON) -m sg13seq.crosscheck build/characterise --corner $(TYPICAL))

# Liberty figures in the conditions where probes found them wrong, against the committed Liberty
liberty-cases: $(PYTHON)
	@$(call STAGE,Liberty cases,$(PYTHON) -m pytest -q -rfEx tests/extracted)

# the scan chain block through OpenROAD-flow-scripts, always from an empty work folder
block:
	@$(call STAGE,block,test -n "$$FLOW_HOME" || { echo "FLOW_HOME is not set" >&2; exit 2; }; \
	    rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK) \
	    && $(MAKE) --no-print-directory -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(CURDIR)/block/scan_chain/config.mk \
	        WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$$(nproc) > $(BLOCK_WORK)/flow.log 2>&1; \
	    status=$$?; tac $(BLOCK_WORK)/flow.log | awk "/^Log  *Elapsed/ {print; exit} {print}" | tac; \
	    test $$status -eq 0 || { tail -40 $(BLOCK_WORK)/flow.log; exit 1; })

# the block's figures: flow metrics, slack at each corner and the count of our cells
block-report: $(PYTHON)
	@$(call STAGE,block report,RESULTS=$(CURDIR)/$(BLOCK_RESULTS) REPOSITORY=$(CURDIR) PLATFORM_DIR=$$FLOW_HOME/platforms/ihp-sg13g2 \
	    openroad -exit -no_init -threads 1 block/scan_chain/slack.tcl > $(BLOCK_WORK)/slack.txt 2>&1 \
	    && $(PYTHON) -m sg13seq.blockreport $(BLOCK_WORK))

# the shift and count bench on the routed netlist, and on a copy with two scan links swapped
block-bench: $(PYTHON)
	@$(call STAGE,block bench,$(PYTHON) -m sg13seq.scanbench $(BLOCK_RESULTS)/6_final.v \
	    && $(PYTHON) -m sg13seq.scanbench --planted $(SWAP_PATCH) $(BLOCK_RESULTS)/6_final.v)

cell: $(PYTHON)
	$(PYTHON) -m sg13seq cell $(CELL)
	cp build/cdl/$(CELL).cdl cdl/
	cp build/lef/$(CELL).lef lef/

# committed views, taken from the last build
views:
	cp build/tech/devices.toml tech/devices.toml
	for cell in $(CELLS); do cp build/cdl/$$cell.cdl cdl/ && cp build/lef/$$cell.lef lef/ || exit 1; done
	mkdir -p lib verilog
	for corner in $(CORNERS); do cp build/lib/sg13seq_$$corner.lib lib/ || exit 1; done
	for cell in $(CELLS); do cp build/verilog/$$cell.v verilog/ || exit 1; done
	cp build/upset/upset.md doc/upset.md
	cp build/compare/kit_comparison.md doc/kit_comparison.md

devices: $(PYTHON)
	$(PYTHON) tech/measure_devices.py

pytest: $(PYTHON)
	@$(call STAGE,tests,$(PYTHON) -m pytest -q --ignore=tests/extracted)

kitcheck: $(PYTHON)
	@$(call STAGE,kitcheck,$(PYTHON) -m sg13seq.kitcheck)

# the pending list is printed whether or not sign-off passes
signoff:
	@$(call STAGE,sign-off,signoff run signoff/sg13seq.toml); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest kitcheck build-all neighbours extract characterise compare upset crosscheck liberty-cases block block-report block-bench signoff

clean:
	rm -rf build
