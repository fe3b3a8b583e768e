# ebbdelay: thick-oxide (3.3 V) cells for IHP SG13G2.
#   make              every view of every cell, built under build/ (the project's main job)
#   make check        unit tests, then sign-off (signoff run signoff/ebbdelay.toml -j N)
#   make views-commit refresh the committed views (cdl/ lef/ verilog/) from build/
# Python runs from the project's root with a relative PYTHONPATH; the venv holds third-party packages only.
SHELL := /bin/bash
VENV ?= .venv
PY := PYTHONPATH=. $(VENV)/bin/python
JOBS ?= $(shell nproc)

CELLS := ebd_inv_1 ebd_tap_1
CASES := ebd_case_break_1
STICKS := $(foreach c,$(CELLS),cells/$(c)/sticks.toml) $(foreach c,$(CASES),tests/cases/$(c)/sticks.toml)
ALL := $(CELLS) $(CASES)
SOURCES := $(wildcard ebbdelay/*.py ebbdelay/*/*.py)

.PHONY: all views layouts schematics lefs verilogs views-commit test check signoff venv clean

all: views

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.txt
	touch $@

layouts: $(ALL:%=build/gds/%.gds)
$(ALL:%=build/gds/%.gds) &: $(STICKS) $(SOURCES) | $(VENV)/.done
	$(PY) -m ebbdelay.compile $(STICKS) --out build/gds --reports build/reports

schematics: $(ALL:%=build/cdl/%.cdl)
$(ALL:%=build/cdl/%.cdl) &: $(SOURCES) | $(VENV)/.done
	$(PY) -m ebbdelay.circuits --out build/cdl

lefs: layouts
	$(PY) -m ebbdelay.views.lef $(ALL:%=build/gds/%.gds) --out build/lef

verilogs: $(SOURCES) | $(VENV)/.done
	$(PY) -m ebbdelay.views.verilog --out build/verilog

build/docs/row-template.md: $(SOURCES) | $(VENV)/.done
	$(PY) -m ebbdelay.report --out $@

views: layouts schematics lefs verilogs build/docs/row-template.md

views-commit: views
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/docs/row-template.md docs/

test: | $(VENV)/.done
	$(PY) -m pytest -q tests

signoff: views
	signoff run signoff/ebbdelay.toml -j $(JOBS)

check: test signoff

clean:
	rm -rf build
