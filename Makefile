# ebbdelay: thick-oxide (3.3 V) cells for IHP SG13G2.
#   make              every view of every cell, built under build/ (the project's main job), the Liberty too
#   make libs         characterise: signoff extract, then python -m ebbdelay.char, into build/lib/
#   make check        unit tests, then sign-off (signoff run signoff/ebbdelay.toml -j N)
#   make skew         the Schmitt margins of the extracted cells at mos_sf and mos_fs, which no sign-off row reads
#                     (benches/skew.py, design review R4): docs/skew-margins.md
#   make views-commit refresh the committed views (and lib/) from build/
#   make cell STAGES=N LENGTH=L SCHMITT=on|off NAME=...   a delay cell from parameters, outside the cell table: every
#                     view under build/gen/NAME/ (python -m ebbdelay cell); judge it with signoff/gen/ebbdelay.toml
# Cells are found from their manifests: cells/<cell>/cell.toml (library cells) and tests/cases/<cell>/cell.toml
# (test fixtures, whose views stay in their own folder). Python runs from the project's root with a relative
# PYTHONPATH; the venv holds third-party packages only. Every view is a file target: a second make with
# nothing changed does nothing.
SHELL := /bin/bash
# The kit's ngspice start-up file loads its models from $PDK_ROOT/$PDK; this machine's default PDK is another kit.
export PDK := ihp-sg13g2
VENV ?= .venv
PY := PYTHONPATH=. $(VENV)/bin/python
JOBS ?= $(shell nproc)

# The cell table (cells/generated.toml) lists the library's generated cells, which have no folder: "cells/<cell>" names
# them to every command.
TABLE := cells/generated.toml
GENERATED := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(TABLE))
CELLS := $(sort $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml)) $(GENERATED))
CASES := $(sort $(patsubst tests/cases/%/cell.toml,%,$(wildcard tests/cases/*/cell.toml)))
LIB_DIRS := $(CELLS:%=cells/%)
CASE_DIRS := $(CASES:%=tests/cases/%)
INPUTS := $(foreach d,$(LIB_DIRS) $(CASE_DIRS),$(wildcard $(d)/*.toml $(d)/*.py)) $(TABLE)
SOURCES := $(wildcard ebbdelay/*.py ebbdelay/*/*.py)
DONE := $(VENV)/.done

# Built views: library cells under build/<view>/, each fixture under build/cases/<cell>/.
lib = $(CELLS:%=build/$(1)/%.$(2))
case = $(foreach c,$(CASES),build/cases/$(c)/$(c).$(1))
GDS := $(call lib,gds,gds) $(call case,gds)
CDL := $(call lib,cdl,cdl) $(call case,cdl)
LEF := $(call lib,lef,lef) $(call case,lef) build/lef/ebd_hv_site.lef
VLOG := $(call lib,verilog,v) $(call case,v)
DOCS := build/docs/row-template.md build/docs/cells.md build/config/ebbdelay.cells.toml
# Characterisation: the extracted netlists that sign-off re-simulates, and one Liberty per corner of the
# specification (names as ebbdelay.char.settings.Corner.library gives them; tests/test_char.py compares).
EXTRACTED := $(call lib,extracted,spice)
LIBS := build/lib/ebbdelay_tt_3p3V_25C.lib build/lib/ebbdelay_ss_3p0V_125C.lib
TT_LIB := build/lib/ebbdelay_tt_3p3V_25C.lib
CHAR_INPUTS := char/ebbdelay.char.toml char/header.lib signoff/ebbdelay.limits.toml

.PHONY: all views layouts schematics lefs verilogs docs libs extracted views-commit test check signoff venv clean cell skew

all: views

venv: $(DONE)
$(DONE): requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.txt
	touch $@

layouts: $(GDS)
$(GDS) &: $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.compile $(LIB_DIRS) --out build/gds --reports build/reports
	$(PY) -m ebbdelay.compile $(CASE_DIRS) --out 'build/cases/{cell}' --reports 'build/cases/{cell}'

schematics: $(CDL)
$(CDL) &: $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.circuits $(LIB_DIRS) --out build/cdl
	$(PY) -m ebbdelay.circuits $(CASE_DIRS) --out 'build/cases/{cell}'

lefs: $(LEF)
$(LEF) &: $(GDS) $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.lef $(LIB_DIRS) --gds build/gds --out build/lef --site build/lef/ebd_hv_site.lef
	$(PY) -m ebbdelay.views.lef $(CASE_DIRS) --gds 'build/cases/{cell}' --out 'build/cases/{cell}'

# The library cells' specify delays come from the tt Liberty; fixtures have none.
verilogs: $(VLOG)
$(VLOG) &: $(INPUTS) $(SOURCES) $(TT_LIB) $(CHAR_INPUTS) | $(DONE)
	$(PY) -m ebbdelay.views.verilog $(LIB_DIRS) --out build/verilog --liberty $(TT_LIB)
	$(PY) -m ebbdelay.views.verilog $(CASE_DIRS) --out 'build/cases/{cell}'

# signoff extract matches each layout with its committed schematic (cdl/) and writes build/extracted/<cell>.spice.
extracted: $(EXTRACTED)
$(EXTRACTED) &: $(call lib,gds,gds) $(CELLS:%=cdl/%.cdl) signoff/ebbdelay.toml signoff/ebbdelay.cells.toml
	signoff extract signoff/ebbdelay.toml $(CELLS)

libs: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(LEF) $(CHAR_INPUTS) $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.char --out build/lib --work build/char -j $(JOBS)

docs: $(DOCS)
build/docs/row-template.md: $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.report --out $@

build/docs/cells.md build/config/ebbdelay.cells.toml &: $(LEF) $(CDL) $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.catalog --table build/docs/cells.md --signoff build/config/ebbdelay.cells.toml

views: layouts schematics lefs libs verilogs docs

views-commit: views
	cp $(LIBS) lib/
	cp $(call lib,cdl,cdl) cdl/
	cp $(call lib,lef,lef) build/lef/ebd_hv_site.lef lef/
	cp $(call lib,verilog,v) verilog/
	$(foreach c,$(CASES),cp build/cases/$(c)/$(c).cdl build/cases/$(c)/$(c).lef build/cases/$(c)/$(c).v tests/cases/$(c)/;)
	cp build/docs/row-template.md build/docs/cells.md docs/
	cp build/config/ebbdelay.cells.toml signoff/

# A user's cell needs no view of the library's to be built.
cell: | $(DONE)
	$(PY) -m ebbdelay cell --stages "$(STAGES)" --length "$(LENGTH)" --schmitt "$(SCHMITT)" --name "$(NAME)" -j $(JOBS)

# A missing extracted netlist of the run's list fails the run, naming the file.
skew: $(EXTRACTED) | $(DONE)
	$(PY) benches/skew.py --out docs/skew-margins.md -j $(JOBS)

test: | $(DONE)
	$(PY) -m pytest -q tests

signoff: views block
	signoff run signoff/ebbdelay.toml -j $(JOBS)

check: test signoff

clean:
	rm -rf build

# ---- The routed block ebd_block: python -m ebbdelay.block.* and block/flow.tcl (OpenROAD) ----
#   make block         netlist and flow settings from the manifests, then place, route and merge, under build/block/:
#                      ebd_block.odb, .def, .gds, report.txt (the flow's figures), block.md (the report)
#   make block-2core   the same under taskset -c 0,1, in build/block-2core/ (the 2-core row of block.md)
#   make block-commit  refresh block/ebd_block.v, block/settings/*.tcl and docs/block.md from build/block/
BLOCK ?= build/block
BLOCK_SRC := $(BLOCK)/src
BLOCK_SETTINGS := $(addprefix $(BLOCK_SRC)/,library.tcl tracks.tcl tapcell.tcl pdn.tcl fills.tcl)
BLOCK_RUNS = $(BLOCK)/report.txt $(filter-out $(BLOCK)/report.txt,$(wildcard build/block-2core/report.txt))
MANIFESTS := $(wildcard cells/*/cell.toml)

.PHONY: block block-2core block-commit

block: $(BLOCK)/ebd_block.gds $(BLOCK)/block.md

$(BLOCK_SRC)/ebd_block.v: $(MANIFESTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.block.netlist --out $@

$(BLOCK_SETTINGS) &: $(MANIFESTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.block.settings --out $(BLOCK_SRC)

# The router's threads: JOBS (nproc unless given). git describe names the run's commit (-dirty: with edits).
$(BLOCK)/ebd_block.odb $(BLOCK)/ebd_block.def $(BLOCK)/report.txt &: block/flow.tcl $(BLOCK_SRC)/ebd_block.v $(BLOCK_SETTINGS) $(LEF)
	@mkdir -p $(BLOCK)
	EBD_SRC=$(BLOCK_SRC) EBD_LEF=build/lef EBD_OUT=$(BLOCK) EBD_THREADS=$(JOBS) EBD_COMMIT="$$(git describe --always --dirty)" \
	  openroad -no_init -exit block/flow.tcl > $(BLOCK)/flow.log 2>&1 || { tail -n 5 $(BLOCK)/flow.log; echo "make block: OpenROAD failed; see $(BLOCK)/flow.log" >&2; exit 1; }

$(BLOCK)/ebd_block.gds: $(BLOCK)/ebd_block.def $(GDS) $(LEF) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.block.merge $< --lef-dir build/lef --gds-dir build/gds --out $@

$(BLOCK)/block.md: $(BLOCK_RUNS) $(BLOCK)/ebd_block.def $(LEF) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.block.report $(addprefix --run ,$(BLOCK_RUNS)) --def $(BLOCK)/ebd_block.def --lef-dir build/lef --out $@

block-2core: views
	taskset -c 0,1 $(MAKE) --no-print-directory block BLOCK=build/block-2core JOBS=2

block-commit: block
	mkdir -p block/settings
	cp $(BLOCK_SRC)/ebd_block.v block/
	cp $(BLOCK_SETTINGS) block/settings/
	cp $(BLOCK)/block.md docs/block.md
