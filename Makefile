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
# Characterisation: one Liberty fragment a cell and corner, assembled into one Liberty a corner (names as
# ebbdelay.char.settings gives them; tests/test_char.py compares).
EXTRACTED := $(call lib,extracted,spice)
CORNERS := tt ss
FRAGMENTS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/lib/cells/$(c).$(k).lib))
LIBS := build/lib/ebbdelay_tt_3p3V_25C.lib build/lib/ebbdelay_ss_3p0V_125C.lib
TT_LIB := build/lib/ebbdelay_tt_3p3V_25C.lib
CHAR_INPUTS := char/ebbdelay.char.toml signoff/ebbdelay.limits.toml
CHAR_SOURCES := $(wildcard ebbdelay/char/*.py) ebbdelay/cells.py ebbdelay/resolve.py ebbdelay/delay.py ebbdelay/tomlfile.py \
  ebbdelay/kit.py ebbdelay/files.py ebbdelay/views/catalog.py
# A cell's manifest: its folder's, or the cell table for a generated cell.
manifest = $(or $(wildcard cells/$(1)/*.toml cells/$(1)/*.py),$(TABLE))

.PHONY: all views layouts schematics lefs verilogs docs libs relib extracted views-commit test check signoff venv clean cell skew \
  datasheets kit-gates

all: views

venv: $(DONE)
$(DONE): requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-deps -r requirements.txt
	touch $@

# One rule a cell; the compiler leaves a layout alone where its bytes are unchanged, so nothing after it is remade.
.SECONDEXPANSION:
layouts: $(GDS)
build/gds/%.gds build/reports/%.txt: $$(call manifest,$$*) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.gds cells/$* --out build/gds --reports build/reports

build/cases/%.gds: $$(wildcard tests/cases/$$(notdir $$*)/*.toml tests/cases/$$(notdir $$*)/*.py) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.gds tests/cases/$(notdir $*) --out 'build/cases/{cell}' --reports 'build/cases/{cell}'

schematics: $(CDL)
$(CDL) &: $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.cdl $(LIB_DIRS) --out build/cdl
	$(PY) -m ebbdelay.views.cdl $(CASE_DIRS) --out 'build/cases/{cell}'

lefs: $(LEF)
$(LEF) &: $(GDS) $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.lef $(LIB_DIRS) --gds build/gds --out build/lef --site build/lef/ebd_hv_site.lef
	$(PY) -m ebbdelay.views.lef $(CASE_DIRS) --gds 'build/cases/{cell}' --out 'build/cases/{cell}'

# The library cells' specify delays come from the tt Liberty; fixtures have none.
verilogs: $(VLOG)
$(VLOG) &: $(INPUTS) $(SOURCES) $(TT_LIB) $(CHAR_INPUTS) | $(DONE)
	$(PY) -m ebbdelay.views.verilog $(LIB_DIRS) --out build/verilog --liberty $(TT_LIB)
	$(PY) -m ebbdelay.views.verilog $(CASE_DIRS) --out 'build/cases/{cell}'

# signoff extract matches a layout with its committed schematic (cdl/); the netlist replaces the built one only where
# it differs, so an unchanged cell is not characterised again.
extracted: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl signoff/ebbdelay.toml signoff/ebbdelay.cells.toml
	@mkdir -p build/extracted/new
	signoff extract signoff/ebbdelay.toml $* --to build/extracted/new
	cmp -s build/extracted/new/$*.spice $@ && rm build/extracted/new/$*.spice || mv build/extracted/new/$*.spice $@

# Each cell is characterised on its own, with -j workers; the library is assembled from every cell's fragments.
libs: $(LIBS)
build/lib/cells/%.tt.lib build/lib/cells/%.ss.lib: build/extracted/%.spice build/lef/%.lef $$(call manifest,$$*) \
    $(CHAR_INPUTS) $(CHAR_SOURCES) | $(DONE)
	$(PY) -m ebbdelay.char --cells $* --fragments build/lib/cells --work build/char/$* -j $(JOBS)

$(LIBS) &: $(FRAGMENTS) char/header.lib $(CHAR_INPUTS) $(CHAR_SOURCES) | $(DONE)
	$(PY) -m ebbdelay.char.assemble --fragments build/lib/cells --out build/lib

# One cell characterised again and the library assembled around the other cells' fragments as they stand (make
# relib CELL=ebd_inv_1): for work on one cell's tables, and the build of sign-off's fault ramp_full_swing.
relib: | $(DONE)
	$(PY) -m ebbdelay.char --cells $(CELL) --fragments build/lib/cells --work build/char/$(CELL) -j $(JOBS)
	$(PY) -m ebbdelay.char.assemble --fragments build/lib/cells --out build/lib

docs: $(DOCS)
build/docs/row-template.md: $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.report --out $@

build/docs/cells.md build/config/ebbdelay.cells.toml &: $(LEF) $(CDL) $(INPUTS) $(SOURCES) | $(DONE)
	$(PY) -m ebbdelay.views.catalog --table build/docs/cells.md --signoff build/config/ebbdelay.cells.toml

# The kit's 1.2 V delay gates, extracted from the kit's layout for the datasheets' comparison (never committed).
KIT_GATES := sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
KIT_NETLISTS := $(KIT_GATES:%=build/kit/%.spice)
kit-gates: $(KIT_NETLISTS)
$(KIT_NETLISTS) &: signoff/kit/sg13g2_delays.toml
	signoff extract signoff/kit/sg13g2_delays.toml --to build/kit

# One page a cell of bench supply's cases (benches/excursion.py's table), from its extracted netlist, Liberty, LEF and
# the skew run's report; the kit's gates beside it. A page reads the assembled Liberty but follows its own cell's
# fragments, so an edit of another cell remakes no page.
SHEET_CELLS := $(sort $(shell sed -n 's/^    "[^"]*": [^"]*"\(ebd_[a-z0-9_]*\)".*/\1/p' benches/excursion.py))
SHEETS := $(SHEET_CELLS:%=build/datasheets/%.md) $(SHEET_CELLS:%=build/datasheets/%.pdf)
datasheets: $(SHEETS)
SHEET_INPUTS := $(foreach c,$(SHEET_CELLS),build/extracted/$(c).spice build/lef/$(c).lef \
  $(foreach k,$(CORNERS),build/lib/cells/$(c).$(k).lib))
$(SHEETS) &: $(SHEET_INPUTS) docs/skew-margins.md $(KIT_NETLISTS) $(wildcard benches/*.py) $(SOURCES) $(CHAR_INPUTS) \
    | $(LIBS) $(DONE)
	$(PY) -m ebbdelay.datasheet -j $(JOBS)

views: layouts schematics lefs libs verilogs docs datasheets

views-commit: views
	cp $(LIBS) lib/
	cp $(call lib,cdl,cdl) cdl/
	cp $(call lib,lef,lef) build/lef/ebd_hv_site.lef lef/
	cp $(call lib,verilog,v) verilog/
	$(foreach c,$(CASES),cp build/cases/$(c)/$(c).cdl build/cases/$(c)/$(c).lef build/cases/$(c)/$(c).v tests/cases/$(c)/;)
	cp build/docs/row-template.md build/docs/cells.md docs/
	cp build/config/ebbdelay.cells.toml signoff/
	mkdir -p docs/datasheets
	cp $(SHEET_CELLS:%=build/datasheets/%.md) docs/datasheets/

# A user's cell and its page, under build/gen/NAME/; its sign-off abuts it with the library's layouts. With no
# parameters, the default cell.
STAGES ?= 1
LENGTH ?= 1.0
SCHMITT ?= on
NAME ?= ebd_mydly_1
cell: $(GDS) $(KIT_NETLISTS) | $(DONE)
	$(PY) -m ebbdelay cell --stages="$(STAGES)" --length="$(LENGTH)" --schmitt="$(SCHMITT)" --name="$(NAME)" -j $(JOBS)

# A missing extracted netlist of the run's list fails the run, naming the file.
skew: $(EXTRACTED) | $(DONE)
	$(PY) benches/skew.py --out docs/skew-margins.md -j $(JOBS)

test: | $(DONE)
	$(PY) -m pytest -q --durations=10 tests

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
MANIFESTS := $(wildcard cells/*/cell.toml) $(TABLE)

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
