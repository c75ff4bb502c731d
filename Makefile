# kumo: every step writes under build/ only; `make views` copies into the committed folders.

PYTHON ?= .venv/bin/python
KUMO = $(PYTHON) -m kumo
CELLS := $(shell $(KUMO) cells 2>/dev/null)
LIBRARY_CELLS := $(filter ku_%,$(CELLS))

GDS = $(CELLS:%=build/gds/%.gds)
CDL = $(CELLS:%=build/cdl/%.cdl)
LEF = $(LIBRARY_CELLS:%=build/lef/%.lef) build/lef/ku_site.lef
SOURCES = $(wildcard kumo/*.py kumo/*/*.py) sizes.toml

.PHONY: library gds cdl lef views check test signoff extract clean

library: gds cdl lef

gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

build/gds/%.gds: $(SOURCES)
	$(KUMO) gds $* --out $@

build/cdl/%.cdl: $(SOURCES) $(wildcard cdl/templates/*.cdl)
	$(KUMO) cdl $* --out $@

build/lef/ku_site.lef: $(SOURCES)
	$(KUMO) site --out $@

build/lef/%.lef: build/gds/%.gds
	$(KUMO) lef $* --out $@

views: cdl lef
	cp $(CDL) cdl/
	cp $(LEF) lef/

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/kumo.toml
	signoff run signoff/inverter.toml

check: test signoff

clean:
	rm -rf build
