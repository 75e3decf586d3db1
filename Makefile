PYTHON ?= $(shell scripts/python.sh)

# The scripts and tools below read these from the environment, so the defaults are exported too.
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT FLOW_HOME PYTHON_EXE

CELLS := HINV_X1 HBUF_X2 HMAJ3_X1 TAP FILL HNAND2_X1 HNOR2_X1 HAOI21_X1 HINV_X4 TIEHI TIELO HTAG2_X1
BLOCK := tmr_xor
BLOCK_SOURCE := block/$(BLOCK)
BLOCK_RUN := build/block/$(BLOCK)
BLOCK_FINAL := $(addprefix $(BLOCK_RUN)/6_final.,odb def gds v)
BLOCK_REPORTS = $(foreach deck,spacing collinear,build/reports/block/$(BLOCK)/$(deck).json)
SEPARATION_REPORT := build/reports/block/$(BLOCK)/separation.json
SEPARATION_DEF := $(BLOCK_RUN)/6_final.def
CONFIG := signoff/hlib.toml
LAYOUT_CODE := $(wildcard pulse_warden/layout/*.py)
RULES := rules/rule_table.toml
DECK_CODE := $(wildcard pulse_warden/*.py pulse_warden/decks/*.py)
DECK_CELLS ?= $(CELLS)
CELL_REPORTS = $(foreach deck,rings supply taps spacing collinear,$(DECK_CELLS:%=build/reports/cells/%/$(deck).json))
DECK_REPORTS = $(CELL_REPORTS) $(BLOCK_REPORTS) $(SEPARATION_REPORT)
CHECK = $(PYTHON) -m pulse_warden.cli check
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_IO := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io

.SECONDEXPANSION:
.PHONY: all cells extract lib views update-views docs update-docs decks kit-report update-kit-report bench-decks block qcrit update-qcrit rule-study update-rule-study signoff test pending clean

all: views

# CELLS
cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%/layout.py $(LAYOUT_CODE)
	$(PYTHON) -m pulse_warden.layout.build $*

# EXTRACTION
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract $(CONFIG) $*

# CHARACTERISATION
CORNERS := tt ss
LIBRARIES := hlib_tt_1p20V_25C hlib_ss_1p08V_125C
CHAR_CODE := $(addprefix pulse_warden/views/,characterise.py measure.py spice.py function.py)
RECORDS = $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.json))
BUILT_LIBS = $(LIBRARIES:%=build/lib/%.lib)

lib: $(BUILT_LIBS)

$(RECORDS) &: $(EXTRACTED) $(CHAR_CODE) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) signoff/hlib.limits.toml
	$(PYTHON) -m pulse_warden.views.characterise $(CELLS)

$(BUILT_LIBS) &: $(RECORDS) $(CELLS:%=build/lef/%.lef) pulse_warden/views/liberty.py
	$(PYTHON) -m pulse_warden.views.liberty $(CELLS) --filler FILL

# VIEWS
views: build/lef/hlib_site.lef $(CELLS:%=build/lef/%.lef) $(BUILT_LIBS) $(CELLS:%=build/verilog/%.v)

build/lef/hlib_site.lef: pulse_warden/layout/template.py pulse_warden/layout/lef.py
	$(PYTHON) -c 'from pulse_warden.layout.lef import write_site; print(write_site())'

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl pulse_warden/layout/lef.py
	$(PYTHON) -m pulse_warden.layout.lef $*

build/verilog/%.v: cells/$$*/$$*.v build/lib/hlib_tt_1p20V_25C.lib pulse_warden/views/verilog.py
	$(PYTHON) -m pulse_warden.views.verilog $*

update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# DOCUMENTS
LIBS = $(LIBRARIES:%=lib/%.lib)
DOC_CODE := $(addprefix pulse_warden/views/,datasheet.py kit_compare.py libtables.py render.py)
DATASHEETS = $(CELLS:%=build/datasheets/%.md)
SIDE_FILES = $(foreach cell,$(CELLS),cells/$(cell)/$(cell).guard.toml)

docs: $(DATASHEETS) build/reports/kit_compare.md

$(DATASHEETS) &: $(LIBS) $(CELLS:%=lef/%.lef) $(CELLS:%=build/gds/%.gds) $(SIDE_FILES) $(CELL_REPORTS) $(DOC_CODE) build/reports/qcrit.json
	$(PYTHON) -m pulse_warden.views.datasheet $(CELLS) $(LIBS:%=--lib %) --out build/datasheets --reports build/reports/cells \
	    --qcrit build/reports/qcrit.json

build/reports/kit_compare.md: $(LIBS) $(DOC_CODE) build/reports/qcrit.json
	$(PYTHON) -m pulse_warden.views.kit_compare --tt $(word 1,$(LIBS)) --ss $(word 2,$(LIBS)) \
	    --qcrit build/reports/qcrit.json --out $@

update-docs: docs
	cp build/datasheets/*.md build/datasheets/*.png doc/datasheets/
	cp build/reports/kit_compare.md doc/reports/

# DECKS
decks: $(DECK_REPORTS)
	$(PYTHON) -m pulse_warden.cli summary $(DECK_REPORTS) --out build/reports

build/reports/cells/%/rings.json: build/gds/%.gds cells/$$*/$$*.cdl $(RULES) $(DECK_CODE)
	$(CHECK) $< --decks rings --cdl cells/$*/$*.cdl --out $(@D)

build/reports/cells/%/supply.json: build/gds/%.gds cells/$$*/$$*.cdl cells/$$*/$$*.guard.toml $(RULES) $(DECK_CODE)
	$(CHECK) $< --decks supply --cdl cells/$*/$*.cdl --sidefile cells/$*/$*.guard.toml --jobs 1 --out $(@D)

build/reports/cells/%/taps.json: build/gds/%.gds $(RULES) $(DECK_CODE)
	$(CHECK) $< --decks taps --out $(@D)

build/reports/cells/%/spacing.json build/reports/cells/%/collinear.json: build/gds/%.gds cells/$$*/$$*.cdl cells/$$*/$$*.guard.toml $(RULES) $(DECK_CODE)
	$(CHECK) $< --decks spacing,collinear --cdl cells/$*/$*.cdl --sidefile cells/$*/$*.guard.toml --jobs 1 --out $(@D)

kit-report: build/reports/kit/sg13g2_stdcell.txt build/reports/kit/sg13g2_io.txt

build/reports/kit/sg13g2_stdcell.txt: $(RULES) $(DECK_CODE)
	$(CHECK) $(KIT_CELLS)/gds/sg13g2_stdcell.gds --decks rings,supply,taps --cdl $(KIT_CELLS)/cdl/sg13g2_stdcell.cdl \
	    --default-sidefiles --out $(@D)
	{ echo "The pulse-warden decks on the kit's sg13g2_stdcell library, made by make kit-report:"; \
	  echo "pulse-warden check with default side files on its GDS and CDL, then pulse-warden table."; \
	  echo "Each entry gives findings of objects checked, and TAP.a also the greatest distance."; echo; \
	  $(PYTHON) -m pulse_warden.cli table $(@D)/rings.json $(@D)/supply.json $(@D)/taps.json; } > $@

# The IO library is checked on the cells of the kit's cell list, which leaves out its gallery of the
# other cells. The rings deck reads the kit's CDL and then its SPICE netlist, and the two must agree.
IO_RUN := build/reports/kit/sg13g2_io
IO_CHECK = $(CHECK) $(KIT_IO)/gds/sg13g2_io.gds --cell-list $(KIT_IO)/doc/sg13g2_io.celllist

build/reports/kit/sg13g2_io.txt: $(RULES) $(DECK_CODE)
	$(IO_CHECK) --decks rings,taps --cdl $(KIT_IO)/cdl/sg13g2_io.cdl --out $(IO_RUN)/cdl
	$(IO_CHECK) --decks rings --cdl $(KIT_IO)/spice/sg13g2_io.spi --out $(IO_RUN)/spice
	$(PYTHON) -m pulse_warden.cli table $(IO_RUN)/cdl/rings.json > $(IO_RUN)/cdl/rings.table
	$(PYTHON) -m pulse_warden.cli table $(IO_RUN)/spice/rings.json > $(IO_RUN)/spice/rings.table
	diff $(IO_RUN)/cdl/rings.table $(IO_RUN)/spice/rings.table
	{ echo "The pulse-warden decks on the kit's sg13g2_io library, made by make kit-report:"; \
	  echo "pulse-warden check --decks rings,taps on its GDS and CDL with the cells of its sg13g2_io.celllist,"; \
	  echo "then pulse-warden table. The cell list leaves out sg12g2_Gallery, which places the other cells."; \
	  echo "The rings deck gives the same RING.a and RING.b with the kit's SPICE netlist in place of the CDL."; \
	  echo "Each entry gives findings of objects checked, and TAP.a also the greatest distance, which leaves"; \
	  echo "out the actives that reach past the deck's cap (an entry with no distance has only those)."; \
	  echo "RING.c is not checked in any cell, because the supply deck does not run on this library yet:"; \
	  echo "the kit's LVS stops at the first rppd resistor of the CDL, and reports the SPICE netlist as not"; \
	  echo "matching the layouts (plan:kit:io_supply in signoff/pending)."; echo; \
	  $(PYTHON) -m pulse_warden.cli table $(IO_RUN)/cdl/rings.json $(IO_RUN)/cdl/taps.json; } > $@.part
	mv $@.part $@

update-kit-report: kit-report
	cp build/reports/kit/sg13g2_stdcell.txt build/reports/kit/sg13g2_io.txt doc/reports/

# BENCH OF THE DECKS
bench-decks:
	$(PYTHON) scripts/bench_decks.py --out build/bench $(if $(BENCH_GAP),--gap $(BENCH_GAP))

# ROUTED BLOCK
OR_SEED := 1
PLATFORM := build/platform/hlib/config.mk
PLATFORM_LEFS := $(addprefix $(dir $(PLATFORM))lef/,sg13g2_tech.lef hlib.lef)

block: $(BLOCK_FINAL) $(SEPARATION_REPORT)

$(PLATFORM): scripts/platform.py lef/hlib_site.lef $(CELLS:%=lef/%.lef) $(LIBS) $(CELLS:%=build/gds/%.gds)
	$(PYTHON) scripts/platform.py $(CELLS) --typ $(word 1,$(LIBS)) --slow $(word 2,$(LIBS))

# The regions are checked before the flow places anything, and the netlist after it. The final
# files are copied into place only once the netlist check passes, so a failed check leaves no block.
# The flow's own Makefile fails under a parallel make, so it runs with -j1 and its tools take the cores.
$(BLOCK_FINAL) &: $(PLATFORM) $(wildcard $(addprefix $(BLOCK_SOURCE)/*.,v sdc tcl toml mk)) $(wildcard pulse_warden/block/*.py) $(RULES)
	$(PYTHON) -m pulse_warden.block.regions $(BLOCK_SOURCE)/$(BLOCK).regions.toml \
	    --groups $(BLOCK_SOURCE)/$(BLOCK).groups.toml --list $(BLOCK_SOURCE)/$(BLOCK).list.toml --lef lef
	rm -rf $(BLOCK_RUN) && mkdir -p $(BLOCK_RUN)
	@began=$$(date +%s); \
	if ! $(MAKE) -j1 -C $(BLOCK_RUN) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(BLOCK_SOURCE)/config.mk) \
	    WORK_HOME=$(abspath $(BLOCK_RUN)) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$$(nproc) OR_SEED=$(OR_SEED) \
	    > $(BLOCK_RUN)/flow.log 2>&1; then \
	  tail -n 40 $(BLOCK_RUN)/flow.log; echo "block: the flow failed, see $(BLOCK_RUN)/flow.log"; exit 1; fi; \
	echo "block: the flow took $$(( $$(date +%s) - began )) s on $$(nproc) cores (OR_SEED $(OR_SEED))"
	$(PYTHON) -m pulse_warden.block.netlist --list $(BLOCK_SOURCE)/$(BLOCK).list.toml \
	    --odb $(BLOCK_RUN)/results/ihp-sg13g2/$(BLOCK)/base/6_final.odb
	cp $(addprefix $(BLOCK_RUN)/results/ihp-sg13g2/$(BLOCK)/base/6_final.,odb def gds v) $(BLOCK_RUN)/

# The block's decks read the routed GDS as it stands. The decks bench names its final files as
# old (make -o), so that a fault copy never reruns the flow to check one cell.
$(BLOCK_REPORTS) &: $(BLOCK_RUN)/6_final.gds $(addprefix $(BLOCK_SOURCE)/$(BLOCK).,cdl guard.toml groups.toml) $(RULES) $(DECK_CODE)
	$(CHECK) $< --cell $(BLOCK) --decks spacing,collinear --block --cdl $(BLOCK_SOURCE)/$(BLOCK).cdl \
	    --sidefile $(BLOCK_SOURCE)/$(BLOCK).guard.toml --groups $(BLOCK_SOURCE)/$(BLOCK).groups.toml --out $(@D)

# SEP.a reads the final DEF over the platform's LEF, and stops on a net or a pair of copy nets
# that differs from the generator's lists. Its markers open over the routed GDS. The platform
# stands for its LEF files, because the copied technology LEF keeps the kit's date.
$(SEPARATION_REPORT): $(SEPARATION_DEF) $(BLOCK_RUN)/6_final.gds $(PLATFORM) $(RULES) $(DECK_CODE) \
    $(addprefix $(BLOCK_SOURCE)/$(BLOCK).,guard.toml list.toml groups.toml) $(wildcard pulse_warden/block/*.py)
	$(PYTHON) -m pulse_warden.cli separation $(SEPARATION_DEF) $(PLATFORM_LEFS:%=--lef %) \
	    --sidefile $(BLOCK_SOURCE)/$(BLOCK).guard.toml --list $(BLOCK_SOURCE)/$(BLOCK).list.toml \
	    --groups $(BLOCK_SOURCE)/$(BLOCK).groups.toml --gds $(BLOCK_RUN)/6_final.gds --out $(@D)

# CRITICAL CHARGE
# The kit's cells are extracted from the kit's own GDS by the same command as hlib's.
QCRIT_CELLS := HINV_X1 HBUF_X2 HMAJ3_X1 HNAND2_X1 HNOR2_X1 HAOI21_X1 HINV_X4 TIEHI TIELO HTAG2_X1
QCRIT_KIT := sg13g2_inv_1 sg13g2_buf_2 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_inv_4 sg13g2_tiehi sg13g2_tielo
KIT_EXTRACTED = $(QCRIT_KIT:%=build/extracted/%.spice)
QCRIT_CODE := $(wildcard pulse_warden/see/*.py) pulse_warden/views/spice.py pulse_warden/views/function.py
QCRIT_BEFORE := doc/reports/qcrit_before.json

qcrit: build/reports/qcrit.md
	@cat $<

$(KIT_EXTRACTED): build/extracted/sg13g2_%.spice: $(KIT_CELLS)/gds/sg13g2_stdcell.gds $(KIT_CELLS)/cdl/sg13g2_stdcell.cdl
	signoff extract $(CONFIG) sg13g2_$*

build/reports/qcrit.json: $(QCRIT_CELLS:%=build/extracted/%.spice) $(KIT_EXTRACTED) $(QCRIT_CODE) signoff/hlib.limits.toml \
    $(foreach cell,$(QCRIT_CELLS),cells/$(cell)/$(cell).v)
	@began=$$(date +%s); \
	$(PYTHON) -m pulse_warden.see.study $(QCRIT_CELLS) $(QCRIT_KIT) --out $@ && \
	echo "qcrit: the study took $$(( $$(date +%s) - began )) s"

build/reports/qcrit.md: build/reports/qcrit.json $(QCRIT_BEFORE) $(QCRIT_CODE)
	$(PYTHON) -m pulse_warden.see.report $< --before $(QCRIT_BEFORE) --out $@

update-qcrit: qcrit
	cp build/reports/qcrit.md doc/reports/

# RULE STUDY
# TAP.a and CRIT.a against the committed critical-charge report, and the template's own tap distance.
RULE_STUDY := build/reports/rule_study.md

rule-study: $(RULE_STUDY)

$(RULE_STUDY): doc/reports/qcrit.md $(RULES) $(DECK_CODE) $(QCRIT_CODE) $(CELLS:%=build/gds/%.gds)
	$(PYTHON) -m pulse_warden.rule_study --qcrit doc/reports/qcrit.md --gds build/gds --out $@

update-rule-study: rule-study
	cp $(RULE_STUDY) doc/reports/

# SIGN-OFF
signoff: views decks kit-report docs block qcrit rule-study
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

test: pending
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf build
