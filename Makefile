# kumo: every step writes under build/ only; `make views` copies into the committed folders.

PYTHON3 ?= python3
VENV = .venv
VENV_READY = $(VENV)/.installed
PYTHON = $(VENV)/bin/python
KUMO = $(PYTHON) -m kumo
KUMO_SIZING = $(PYTHON) -m kumo.sizing
# What the layouts and schematics are made from; the characterisation, the spec benches and the studies are not.
SOURCES = $(wildcard kumo/cells/*.py kumo/tech/*.py kumo/views/*.py) kumo/__init__.py kumo/__main__.py \
	kumo/errors.py kumo/sizes.py sizes.toml

.PHONY: library gds cdl lef extract lib verilog block block-plot views layout-views model-views datasheets \
	datasheet-views datasheet-rows check test hvtp \
	signoff bench-char profile-char lib-compare lib-loads sizing seed-table study-ebufn clean
.DELETE_ON_ERROR:

library: step-block

# STEP TIMES
# Where KUMO_STEPS names a file, each step of the plan's budget table appends its name and the time it ended,
# so .ci/run can print the time of every step; make alone writes nothing.
stamp = $(if $(KUMO_STEPS),echo "$(1) $$(date +%s)" >> $(KUMO_STEPS),true)

.PHONY: step-install step-layout step-extraction step-characterisation step-block
step-install: | $(VENV_READY)
	@$(call stamp,install)
step-layout: step-install gds cdl lef
	@$(call stamp,layout)
step-extraction: step-layout extract
	@$(call stamp,extraction)
step-characterisation: step-extraction lib verilog
	@$(call stamp,characterisation)
step-block: step-characterisation block
	@$(call stamp,block)

# VIRTUAL ENVIRONMENT
# Made from pyproject.toml on first use, so a fresh clone needs only `make library`.
$(VENV_READY): pyproject.toml
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "kumo: $(PYTHON3) is not Python 3.11 or newer; give one as make PYTHON3=..." >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# CELL LIST
# Read from sizes.toml by kumo itself; a sizes file that kumo refuses stops make with kumo's message.
ifneq ($(MAKECMDGOALS),clean)
include build/cells.mk
endif

build/cells.mk: sizes.toml $(wildcard kumo/*.py kumo/*/*.py) | $(VENV_READY)
	@mkdir -p build
	@cells=$$($(KUMO) cells) && echo "CELLS := $$cells" > $@

LIBRARY_CELLS = $(filter ku_%,$(CELLS))
GDS = $(CELLS:%=build/gds/%.gds)
CDL = $(CELLS:%=build/cdl/%.cdl)
LEF = $(LIBRARY_CELLS:%=build/lef/%.lef) build/lef/ku_site.lef

# VIEWS
gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

build/gds/%.gds: $(SOURCES) | $(VENV_READY)
	$(KUMO) gds $* --out $@

build/cdl/%.cdl: $(SOURCES) $(wildcard cdl/templates/*.cdl) | $(VENV_READY)
	$(KUMO) cdl $* --out $@

build/lef/ku_site.lef: $(SOURCES) | $(VENV_READY)
	$(KUMO) site --out $@

build/lef/%.lef: build/gds/%.gds
	$(KUMO) lef $* --out $@

# EXTRACTION
# signoff matches each layout against its committed CDL and writes the netlist that is characterised.
extract: build/extracted/.done

build/extracted/.done: $(GDS) $(wildcard cdl/*.cdl) signoff/kumo.toml
	signoff extract signoff/kumo.toml --to build/extracted --out build/signoff/extract
	touch $@

# CHARACTERISATION
# One ngspice session for each cell and corner, KUMO_JOBS at once (default: one a core).
CHAR_SOURCES = $(wildcard kumo/char/*.py) signoff/kumo.limits.toml

lib: build/lib/.done
verilog: build/verilog/.done

build/lib/.done: build/extracted/.done $(LEF) $(CHAR_SOURCES)
	rm -rf build/lib build/char
	$(KUMO) lib --out build/lib --work build/char
	touch $@

build/verilog/.done: build/lib/.done
	rm -rf build/verilog
	$(KUMO) verilog --lib build/lib/kumo__tt_025C_1v80.lib --out build/verilog
	touch $@

# ROUTED BLOCK
# OpenROAD places and routes block/kumo_bank.v from the built views, and KLayout streams the DEF with the
# cells' own GDS into build/block/final.gds.
# A Python with KLayout's module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
TYPICAL_LIB = build/lib/kumo__tt_025C_1v80.lib

block: build/block/final.gds

build/block/final.gds: block/flow.tcl block/stream.py block/kumo_bank.v $(LEF) $(GDS) build/lib/.done
	rm -rf build/block
	mkdir -p build/block
	KUMO_CELLS="$(LIBRARY_CELLS)" KUMO_LEF=build/lef KUMO_LIB=$(TYPICAL_LIB) KUMO_BLOCK=build/block \
		openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || \
		{ tail -20 build/block/flow.log; echo "kumo: the block flow failed; log in build/block/flow.log" >&2; exit 1; }
	grep -E 'DRT-0199|Total wire length =|Total number of vias =' build/block/flow.log | tail -3
	$(KLAYOUT_PYTHON) block/stream.py build/block/final.def $@ $(TECH_LEF) $(LEF) -- $(LIBRARY_CELLS:%=build/gds/%.gds)

# A picture of the routed block, written under build/ and never committed.
block-plot: build/block/final.gds
	$(KLAYOUT_PYTHON) block/plot.py $< build/block/final.png

# Timing of the characterisation; never part of CI's gate.
bench-char: extract lef
	$(KUMO) bench-char --work build/bench-char

# Where a ku_txoe_16 session spends its time, by kind of point, solver and reltol; never part of CI's gate.
profile-char: extract
	$(KUMO) profile-char --work build/profile-char

# The seed figures of doc/characterisation.rst, from build/lib and one more session at ss, 1.6 V, 100 C.
seed-table: lib
	$(KUMO) seed-table --work build/seed

# The sizing loop of doc/sizing.rst: trials under build/sizing, the chosen sizes written into sizes.toml beside
# each target's seed, every evaluation into doc/sizing-loop.rst, the fronts into doc/sizing-pareto.rst and their
# plots into doc/datasheets/TARGET_pareto.png; never part of CI's gate.
sizing: | $(VENV_READY)
	$(KUMO_SIZING) --write

# The committed lib/ of BEFORE and AFTER, written into build/compare/REV
define committed_liberty
	rm -rf build/compare
	for rev in $(BEFORE) $(AFTER); do \
		mkdir -p build/compare/$$rev; \
		for file in $$(git ls-tree --name-only $$rev lib/); do git show $$rev:$$file > build/compare/$$rev/$${file#lib/}; done; \
	done
endef

# The committed Liberty of two commits compared value by value, e.g. make lib-compare BEFORE=d4efc15 AFTER=ca532d0
# REPORT=doc/liberty-compare.txt; never part of CI's gate.
lib-compare: | $(VENV_READY)
	$(committed_liberty)
	$(PYTHON) -m kumo.char.compare build/compare/$(BEFORE) build/compare/$(AFTER) $(if $(REPORT),--report $(REPORT))

# The worse edge of each sizing target's data arc, and of each driver's enable and disable arcs, at ss_n40C_1v60
# and every load of the table, in the committed Liberty of two commits, e.g. make lib-loads BEFORE=d4efc15
# AFTER=HEAD; never part of CI's gate.
lib-loads: | $(VENV_READY)
	$(committed_liberty)
	$(PYTHON) -m kumo.char.loads build/compare/$(BEFORE) build/compare/$(AFTER) \
		--commits $$(git rev-parse --short $(BEFORE)) $$(git rev-parse --short $(AFTER)) $(if $(REPORT),--report $(REPORT))

# Every driver against the kit's sky130_fd_sc_hd__ebufn_8 (doc/studies/ebufn.rst), at c beside the rc of
# make extract; never part of CI's gate.
study-ebufn: extract lef
	signoff extract signoff/ebufn.toml $(filter ku_txoe_%,$(LIBRARY_CELLS)) sky130_fd_sc_hd__ebufn_8 --to build/study/ebufn \
		--out build/signoff/ebufn
	$(PYTHON) -m kumo.ebufn --work build/study/ebufn/run

# DATASHEETS
# Made after signoff run signoff/kumo.toml, whose spec values they quote and whose commit the signoff target records.
DATASHEET_INPUTS = build/signoff/kumo/spec/values.csv build/signoff/kumo.commit

datasheets: build/datasheets/.done

build/datasheets/.done: build/lib/.done $(LEF) $(DATASHEET_INPUTS) kumo/datasheet.py kumo/limits.py \
		signoff/kumo.limits.toml sizes.toml
	rm -rf build/datasheets
	$(PYTHON) -m kumo.datasheet --out build/datasheets --lib build/lib --lef build/lef \
		--values build/signoff/kumo/spec/values.csv --commit-file build/signoff/kumo.commit
	touch $@

# The committed pages' locked rows against the pages just built from this sign-off run (the Liberty figures are
# held by tests/test_datasheet.py): a page made before the cells changed fails here.
datasheet-rows: datasheets
	$(PYTHON) -m kumo.datasheet --hold doc/datasheets --built build/datasheets

$(DATASHEET_INPUTS):
	@echo "kumo: $@ is missing; make signoff runs signoff/kumo.toml and writes it" >&2; exit 1

# COMMITTED VIEWS
views: layout-views model-views datasheet-views

# cp -p keeps the built files' times, so a copy never makes the extraction or the characterisation look stale.
layout-views: cdl lef
	cp -p $(CDL) cdl/
	cp -p $(LEF) lef/

model-views: lib verilog
	mkdir -p lib verilog
	cp -p build/lib/*.lib lib/
	cp -p build/verilog/*.v verilog/

datasheet-views: datasheets
	mkdir -p doc/datasheets
	cp -p build/datasheets/*.rst build/datasheets/*.png doc/datasheets/

# TESTS AND SIGN-OFF
# One pytest worker a core, each taking whole files, so a module's builds are made once.
test: | $(VENV_READY)
	@status=0; $(PYTHON) -m pytest -q -n auto --dist loadfile || status=$$?; $(call stamp,pytest); exit $$status

# Each configuration is signed off once, and a failed run fails the target after both have run.
signoff: | $(VENV_READY)
	@status=0; \
	mkdir -p build/signoff; \
	$(PYTHON) -c 'from kumo.provenance import commit; print(commit())' > build/signoff/kumo.commit; \
	signoff run signoff/kumo.toml || status=1; \
	$(call stamp,signoff-kumo); \
	signoff run signoff/inverter.toml || status=1; \
	$(call stamp,signoff-inverter); \
	exit $$status

# hvtp.3 on every built cell, on every pair of row cells in both flips and on the routed block; the sign-off's
# drc, abutment and routed checks leave this rule out (README, Known issues).
hvtp: | $(VENV_READY)
	$(PYTHON) -m kumo.hvtp $(GDS) --rows $(LIBRARY_CELLS:%=build/gds/%.gds) --routed build/block/final.gds \
		--report build/hvtp.txt

check: test hvtp signoff datasheets datasheet-rows

clean:
	rm -rf build
