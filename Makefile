# edtil: IR-UWB energy-detector compiler on IHP SG13G2.
#   make signoff   compile and sign off the default detector (ed_u2_b4)
#   make test      the test suite (short benches at three corners, MC, planted faults)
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

.PHONY: help venv signoff check netlist stimuli devices test clean

help:            ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

$(VENV)/.installed: requirements.txt pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "edtil: $(PYTHON) not found: install Python 3.11 or set PYTHON=" >&2; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	@touch $@

venv: $(VENV)/.installed  ## create .venv from the pinned requirements

signoff: venv    ## netlist + long-form characterisation of $(CELL) at all corners (schematic view)
	$(EDTIL) signoff --units $(UNITS) --bits $(BITS)

check: venv      ## short-form spec check of $(CELL)
	$(EDTIL) check --units $(UNITS) --bits $(BITS)

netlist: venv    ## write build/$(CELL)/$(CELL).spice
	$(EDTIL) netlist --units $(UNITS) --bits $(BITS)

stimuli: venv    ## regenerate tests/cases
	$(EDTIL) stimuli

devices: venv    ## re-measure docs/devices.md
	$(EDTIL) devices

test: venv       ## the test suite
	$(PY) -m pytest -v -rs tests

clean:           ## remove build products
	rm -rf build
