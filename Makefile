PYTHON ?= python3
CORNERS := typ_1p20V_25C slow_1p08V_125C
CORE_CELLS := ncl_th22r_1 ncl_th23_1
VIEWS := spice lef verilog lib

.PHONY: all views extract block update-views signoff-core test check clean

include flow/Makefile.block

all: views extract

views:
	$(PYTHON) -m ncl.generate --cells cells.toml --out build
	$(PYTHON) -m ncl.verilog --cells cells.toml --out build/verilog
	for corner in $(CORNERS); do \
		$(PYTHON) -m ncl.liberty --cells cells.toml --lef build/lef --corner $$corner --out build/lib/ncl_sg13g2_$$corner.lib || exit 1; \
	done

extract: views
	signoff extract signoff/ncl_core.toml $(CORE_CELLS)

# copy freshly built views over the committed ones, after a change that moves them
update-views: views
	for view in $(VIEWS); do cp build/$$view/* $$view/; done

block: sampler_core

signoff-core: extract block
	signoff run signoff/ncl_core.toml

test:
	$(PYTHON) -m pytest -q tests

check:
	bash .ci/stages

clean:
	rm -rf build
