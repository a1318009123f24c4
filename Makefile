PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNERS := typ_1p20V_25C slow_1p08V_125C
CORE_CELLS := ncl_th22r_1 ncl_th23_1 ncl_th34w2_1 ncl_th23s_1 ncl_dregs_1
KIT_CELLS := sg13g2_and2_1 sg13g2_or2_1
VIEWS := spice lef verilog lib

.PHONY: all views extract characterise liberty datasheets block hysteresis leakage cell-views update-views signoff-core test check clean

SOURCES := cells.toml $(shell find ncl -name '*.py')
STAMP := build/stamp

all: views extract characterise liberty datasheets

# after the default goal, so that make alone builds the library
include flow/Makefile.block

views: $(STAMP)/views
extract: $(STAMP)/extract
characterise: $(STAMP)/characterise
liberty: $(STAMP)/liberty
datasheets: $(STAMP)/datasheets

$(STAMP)/views: $(SOURCES)
	$(PYTHON) -m ncl.generate --cells cells.toml --out build
	$(PYTHON) -m ncl.verilog --cells cells.toml --out build/verilog
	for corner in $(CORNERS); do \
		$(PYTHON) -m ncl.liberty --cells cells.toml --lef build/lef --corner $$corner --out build/lib/ncl_sg13g2_$$corner.lib || exit 1; \
	done
	mkdir -p $(STAMP) && touch $@

$(STAMP)/extract: $(STAMP)/views signoff/ncl_core.toml $(wildcard spice/*.spice)
	signoff extract signoff/ncl_core.toml $(CORE_CELLS) $(KIT_CELLS)
	touch $@

# one cell and corner at a time, each spreading its ngspice runs over JOBS workers
$(STAMP)/characterise: $(STAMP)/extract
	mkdir -p build/characterise
	for cell in $(CORE_CELLS) $(KIT_CELLS); do \
		for corner in $(CORNERS); do \
			$(PYTHON) -m ncl.characterise --cell $$cell --corner $$corner --netlist build/extracted/$$cell.spice \
				--out build/characterise/$$cell.$$corner.json --jobs $(JOBS) || exit 1; \
		done; \
	done
	touch $@

# Liberty with the characterised tables, then Verilog with delays from the typical Liberty
$(STAMP)/liberty: $(STAMP)/characterise
	for corner in $(CORNERS); do \
		$(PYTHON) -m ncl.liberty --cells cells.toml --lef build/lef --corner $$corner --characterised build/characterise \
			--out build/lib/ncl_sg13g2_$$corner.lib || exit 1; \
	done
	$(PYTHON) -m ncl.verilog --cells cells.toml --out build/verilog --liberty build/lib/ncl_sg13g2_typ_1p20V_25C.lib
	touch $@

$(STAMP)/datasheets: $(STAMP)/characterise
	$(PYTHON) -m ncl.datasheet --characterised build/characterise --out build/doc/cells
	touch $@

# copy freshly built views over the committed ones, after a change that moves them
update-views: views liberty datasheets
	for view in $(VIEWS); do cp build/$$view/* $$view/; done
	cp build/doc/cells/*.rst doc/cells/

block: sampler_core

# switch-level hysteresis testbench over every arrival order of tests/cases/hysteresis
hysteresis: $(STAMP)/extract
	$(PYTHON) -m ncl.hysteresis --config signoff/ncl_core.toml --out build/hysteresis

# device, cell and output header leakage of ncl_th23s_1 against ncl_th23_1 (doc/leakage.rst)
leakage: $(STAMP)/extract
	$(PYTHON) -m ncl.leakage --out build/leakage

# one cell rebuilt after a change to the generator, with its committed schematic and
# LEF taken over, so that it extracts as update-views would leave it (the faults' builds)
cell-views:
	test -n "$(CELL)"
	$(PYTHON) -m ncl.generate --cells cells.toml --out build $(CELL)
	cp build/spice/$(CELL).spice spice/
	cp build/lef/$(CELL).lef lef/
	signoff extract signoff/ncl_core.toml $(CELL)

signoff-core: liberty block
	signoff run signoff/ncl_core.toml

test:
	$(PYTHON) -m pytest -q tests

check:
	bash .ci/stages

clean:
	rm -rf build
