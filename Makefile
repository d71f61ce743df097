# edtil: IR-UWB energy-detector compiler on IHP SG13G2.
#   make signoff   compile and sign off the default detector (ed_u2_b4)
#   make test      the test suite (short benches at three corners, MC, planted faults)
#   make unmet     the unmet list: every figure not met and every part not built
#   make release   collect the signed-off views (refused while the unmet list holds open items)
#   make help      list the targets
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
EDTIL := $(VENV)/bin/edtil
UNITS ?= 2
BITS ?= 4
CELL := ed_u$(UNITS)_b$(BITS)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: help venv pex-venv signoff unmet release check netlist stimuli devices build drc lvs family family-signoff faults test clean

help:            ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

$(VENV)/.installed: requirements.txt pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "edtil: $(PYTHON) not found: install Python 3.11 or set PYTHON=" >&2; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	@touch $@

venv: $(VENV)/.installed  ## create .venv from the pinned requirements

# klayout-pex needs Python >= 3.12: a venv of its own
PYTHON312 ?= $(shell for p in python3.12 /root/.pyenv/versions/3.12.1/bin/python python3.13 /usr/bin/python3; do \
	$$p -c 'import sys; assert sys.version_info >= (3, 12)' 2>/dev/null && { command -v $$p; break; }; done)
.venv-pex/.installed: requirements-pex.txt
	@test -n "$(PYTHON312)" || { echo "edtil: Python >= 3.12 not found for klayout-pex: set PYTHON312=" >&2; exit 2; }
	$(PYTHON312) -m venv .venv-pex
	.venv-pex/bin/pip install -q -r requirements-pex.txt
	@touch $@

pex-venv: .venv-pex/.installed  ## klayout-pex (kpex) in .venv-pex

signoff: venv pex-venv  ## netlist + long-form characterisation of $(CELL) at all corners (schematic view)
	$(EDTIL) signoff --units $(UNITS) --bits $(BITS)

unmet: venv      ## the unmet list (docs/signoff/ reports + build/ of the last run); no simulation
	$(EDTIL) unmet

release: venv    ## tag and collect the signed-off views and datasheets into build/release/ (refused while the unmet list holds items outside group f)
	$(EDTIL) release

check: venv      ## short-form spec check of $(CELL)
	$(EDTIL) check --units $(UNITS) --bits $(BITS)

netlist: venv    ## write build/$(CELL)/$(CELL).spice
	$(EDTIL) netlist --units $(UNITS) --bits $(BITS)

stimuli: venv    ## regenerate tests/cases
	$(EDTIL) stimuli

devices: venv    ## re-measure docs/devices.md
	$(EDTIL) devices

build: venv      ## every view of $(CELL) into build/$(CELL)/ (spice cdl gds lef sym va)
	$(EDTIL) build --units $(UNITS) --bits $(BITS)

drc: venv        ## kit DRC deck on build/$(CELL)/$(CELL).gds
	$(EDTIL) drc --units $(UNITS) --bits $(BITS)

lvs: venv        ## kit LVS deck (deep) + finger check on build/$(CELL)/
	$(EDTIL) lvs --units $(UNITS) --bits $(BITS)

family: venv     ## build, DRC and LVS all 20 sizes in parallel; one table
	$(EDTIL) family

family-signoff: venv pex-venv  ## post-layout check (extraction, tt benches) of all 20 sizes; docs/family.md
	$(EDTIL) family --signoff

FAULT_TABLE = $(PY) -c "import sys; from pathlib import Path; from edtil.faults import print_table; sys.exit(print_table(Path('build/faults.jsonl')) > 0)"

faults: venv pex-venv  ## the fault-planting stage alone
	@mkdir -p build; rm -f build/faults.jsonl
	$(PY) -m pytest -v tests/test_faults.py tests/test_detector.py tests/test_cmfb_loop.py -k "fault or planted"
	@$(FAULT_TABLE)

SIM_TESTS := tests/test_detector.py tests/test_signoff.py
test: venv pex-venv  ## the test suite: the long simulation stage and the layout/extraction stage run side by side; ends with the unmet list
	@mkdir -p build; rm -f build/faults.jsonl
	@start=$$(date +%s); \
	$(PY) -m pytest -v -rs --durations=8 $(SIM_TESTS) > build/test_sim.log 2>&1 & sim=$$!; \
	$(PY) -m pytest -v -rs --durations=12 tests $(addprefix --ignore=,$(SIM_TESTS)) > build/test_rest.log 2>&1 & rest=$$!; \
	wait $$sim; rs=$$?; t1=$$(( $$(date +%s) - start )); wait $$rest; rr=$$?; t2=$$(( $$(date +%s) - start )); \
	cat build/test_sim.log build/test_rest.log; \
	echo "stage detector: exit $$rs after $$t1 s; stage model/layout/extraction/faults/views/sizing/rest: exit $$rr after $$t2 s"; \
	$(FAULT_TABLE); rf=$$?; \
	$(EDTIL) unmet --check; ru=$$?; \
	test $$rs -eq 0 -a $$rr -eq 0 -a $$rf -eq 0 -a $$ru -eq 0

clean:           ## remove build products
	rm -rf build
