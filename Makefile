PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNERS := typ_1p20V_25C slow_1p08V_125C
CORE_CELLS := ncl_th22r_1 ncl_th23_1 ncl_th34w2_1 ncl_th23s_1 ncl_dregs_1
RELEASE_CELLS := ncl_th33_1 ncl_th44_1 ncl_th24_1 ncl_th22ri_1 ncl_mutex_1
KIT_CELLS := sg13g2_and2_1 sg13g2_or2_1
VIEWS := spice lef verilog lib

.PHONY: all core views extract characterise liberty datasheets block block-full hysteresis leakage cell-views \
	update-views signoff-core signoff-release test check clean

SOURCES := cells.toml $(shell find ncl -name '*.py')
STAMP := build/stamp

all: views extract characterise liberty datasheets

# after the default goal, so that make alone builds the library
include flow/Makefile.block

# the first five cells alone, which CI builds and signs off before any other cell is drawn
core: $(STAMP)/characterise-core

views: $(STAMP)/views-core $(STAMP)/views-release
extract: $(STAMP)/extract-core $(STAMP)/extract-release
characterise: $(STAMP)/characterise-core $(STAMP)/characterise-release
liberty: $(STAMP)/liberty
datasheets: $(STAMP)/datasheets

# layouts, schematics and LEF abstracts
$(STAMP)/views-core: $(SOURCES)
	$(PYTHON) -m ncl.generate --cells cells.toml --out build $(CORE_CELLS)
	mkdir -p $(STAMP) && touch $@

$(STAMP)/views-release: $(SOURCES)
	$(PYTHON) -m ncl.generate --cells cells.toml --out build $(RELEASE_CELLS)
	mkdir -p $(STAMP) && touch $@

# extracted netlists, each through the configuration that lists the cell
$(STAMP)/extract-core: $(STAMP)/views-core signoff/ncl_core.toml $(wildcard spice/*.spice)
	signoff extract signoff/ncl_core.toml $(CORE_CELLS) $(KIT_CELLS)
	touch $@

$(STAMP)/extract-release: $(STAMP)/views-release signoff/ncl_sg13g2.toml $(wildcard spice/*.spice)
	signoff extract signoff/ncl_sg13g2.toml $(RELEASE_CELLS)
	touch $@

# two cell corners at a time, each spreading its ngspice runs over half the JOBS workers;
# one corner alone leaves about half the cores idle while its last runs finish
AT_ONCE := 2
$(STAMP)/characterise-core: CHARACTERISED := $(CORE_CELLS) $(KIT_CELLS)
$(STAMP)/characterise-release: CHARACTERISED := $(RELEASE_CELLS)
$(STAMP)/characterise-%: $(STAMP)/extract-%
	mkdir -p build/characterise
	for cell in $(CHARACTERISED); do for corner in $(CORNERS); do echo $$cell $$corner; done; done | \
		xargs -n 2 -P $(AT_ONCE) sh -c '$(PYTHON) -m ncl.characterise --cell $$0 --corner $$1 \
			--netlist build/extracted/$$0.spice --out build/characterise/$$0.$$1.json \
			--jobs $$(( ($(JOBS) + $(AT_ONCE) - 1) / $(AT_ONCE) ))'
	touch $@

# Liberty with the characterised tables, then Verilog with delays from the typical Liberty
$(STAMP)/liberty: $(STAMP)/characterise-core $(STAMP)/characterise-release
	for corner in $(CORNERS); do \
		$(PYTHON) -m ncl.liberty --cells cells.toml --lef build/lef --corner $$corner --characterised build/characterise \
			--out build/lib/ncl_sg13g2_$$corner.lib || exit 1; \
	done
	$(PYTHON) -m ncl.verilog --cells cells.toml --out build/verilog --liberty build/lib/ncl_sg13g2_typ_1p20V_25C.lib
	touch $@

$(STAMP)/datasheets: $(STAMP)/characterise-core $(STAMP)/characterise-release
	$(PYTHON) -m ncl.datasheet --characterised build/characterise --out build/doc/cells
	touch $@

# copy freshly built views over the committed ones, after a change that moves them
update-views: views liberty datasheets
	for view in $(VIEWS); do cp build/$$view/* $$view/; done
	cp build/doc/cells/*.rst doc/cells/

block: sampler_core
block-full: sampler_full

# switch-level hysteresis testbench over every arrival order of tests/cases/hysteresis
hysteresis: $(STAMP)/extract-core $(STAMP)/extract-release
	$(PYTHON) -m ncl.hysteresis --config signoff/ncl_sg13g2.toml --out build/hysteresis

# device, cell and output header leakage of ncl_th23s_1 against ncl_th23_1 (doc/leakage.rst)
leakage: $(STAMP)/extract-core
	$(PYTHON) -m ncl.leakage --out build/leakage

# one cell rebuilt after a change to the generator, with its committed schematic and
# LEF taken over, so that it extracts as update-views would leave it (the faults' builds);
# with NCL_BUILD_CACHE set (.ci/stages sets it), faults that patch the cell alike draw it once
CONFIG ?= signoff/ncl_core.toml
cell-views:
	test -n "$(CELL)"
	$(PYTHON) -m ncl.generate --cells cells.toml --out build $(if $(NCL_BUILD_CACHE),--cache $(NCL_BUILD_CACHE)) $(CELL)
	cp build/spice/$(CELL).spice spice/
	cp build/lef/$(CELL).lef lef/
	signoff extract $(CONFIG) $(CELL)

signoff-core: core block
	signoff run signoff/ncl_core.toml

signoff-release: all block-full
	signoff run signoff/ncl_sg13g2.toml

test:
	$(PYTHON) -m pytest -q -n auto tests

check:
	bash .ci/stages

clean:
	rm -rf build
