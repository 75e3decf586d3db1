PYTHON ?= python3
CELLS := HINV_X1 HBUF_X2 HMAJ3_X1 TAP FILL
CONFIG := signoff/hlib.toml
LAYOUT_CODE := $(wildcard pulse_warden/layout/*.py)

.PHONY: all cells extract views update-views block decks qcrit signoff test pending clean

all: views

# CELLS
cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%/layout.py $(LAYOUT_CODE)
	$(PYTHON) -m pulse_warden.layout.build $*

# EXTRACTION
extract: cells
	signoff extract $(CONFIG)

# VIEWS
views: cells
	$(PYTHON) -m pulse_warden.layout.lef $(CELLS)
	$(PYTHON) -m pulse_warden.views.verilog $(CELLS)

update-views: views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# NOT BUILT YET
block decks qcrit:
	@echo "make $@: not built yet, see signoff/pending"
	@exit 1

# SIGN-OFF
signoff: views
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

test: pending
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf build
