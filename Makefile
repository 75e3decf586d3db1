PYTHON ?= python3
CELLS := HINV_X1 HBUF_X2 HMAJ3_X1 TAP FILL
CONFIG := signoff/hlib.toml
LAYOUT_CODE := $(wildcard pulse_warden/layout/*.py)

.SECONDEXPANSION:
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
views: build/lef/hlib_site.lef $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/verilog/%.v)

build/lef/hlib_site.lef: pulse_warden/layout/template.py pulse_warden/layout/lef.py
	$(PYTHON) -c 'from pulse_warden.layout.lef import write_site; print(write_site())'

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl pulse_warden/layout/lef.py
	$(PYTHON) -m pulse_warden.layout.lef $*

build/verilog/%.v: cells/$$*/$$*.v pulse_warden/views/verilog.py
	$(PYTHON) -m pulse_warden.views.verilog $*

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
