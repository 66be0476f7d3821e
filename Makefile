# sg13seq: make builds the library, make test checks it.

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13seq_sdfsbp_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
CELL ?= sg13seq_dfsbp_1
export PDK := ihp-sg13g2

# Each stage prints its wall time and the CPU time of everything that it ran.
STAGE = /usr/bin/time -f "stage $(1): %e s wall, %U s user, %S s system" sh -c '$(2)'

.PHONY: all cell views devices test pytest kitcheck build-all neighbours extract characterise crosscheck signoff pending clean

all: build-all extract characterise views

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

extract:
	@$(call STAGE,extraction,signoff extract signoff/sg13seq.toml)

# Liberty of every corner and the Verilog read from the typical one
characterise: $(PYTHON)
	@$(call STAGE,characterisation,$(PYTHON) -m sg13seq.characterise --cells $(CELLS) \
	    && for corner in $(CORNERS); do $(PYTHON) -m sg13seq.liberty $$corner --cells $(CELLS) --lef build/lef || exit 1; done \
	    && $(PYTHON) -m sg13seq.verilog build/lib/sg13seq_$(TYPICAL).lib build/verilog)

# one point of every figure that signoff does not simulate, again in plain decks
crosscheck: $(PYTHON)
	@$(call STAGE,cross-check,$(PYTHON) -m sg13seq.crosscheck build/characterise --corner $(TYPICAL))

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

devices: $(PYTHON)
	$(PYTHON) tech/measure_devices.py

pytest: $(PYTHON)
	@$(call STAGE,tests,$(PYTHON) -m pytest -q)

kitcheck: $(PYTHON)
	@$(call STAGE,kitcheck,$(PYTHON) -m sg13seq.kitcheck)

# the pending list is printed whether or not sign-off passes
signoff:
	@$(call STAGE,sign-off,signoff run signoff/sg13seq.toml); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest kitcheck build-all neighbours extract characterise crosscheck signoff

clean:
	rm -rf build
