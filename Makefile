# ovtempo: every view from source, the macro, and the tests

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
BUILD := build
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TOPOLOGIES := celem2 celem2ib_r wchb
CELLS := ovt_celem2_ref ovt_celem2_lowvar ovt_celem2ib_r_ref ovt_celem2ib_r_lowvar \
    ovt_wchb_ref ovt_wchb_lowvar
# characterisation sessions, longest first (CPU seconds from make bench-char, doc/ci_times.rst)
LONGEST_FIRST := ovt_wchb_lowvar ovt_wchb_ref ovt_celem2ib_r_lowvar ovt_celem2ib_r_ref \
    ovt_celem2_lowvar ovt_celem2_ref

KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_1 \
    sky130_fd_sc_hd__dlygate4sd3_1
CORNERS := tt_085C_1v80 ss_085C_1v80
KIT_CORNER := tt_025C_1v80

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
STAMPS := $(TOPOLOGIES:%=$(BUILD)/layout/%.done)

CHAR_SOURCES := char/char.py char/session.py char/arcs.py char/search.py char/logic.py \
    char/libertyread.py char/cells.toml char/corners.toml
BUILT_LIB := $(CORNERS:%=$(BUILD)/lib/ovtempo__%.lib)
CHARCHECK_LIB := $(BUILD)/charcheck/charcheck__$(KIT_CORNER).lib
# make starts prerequisites in the order given, so the long sessions go first
OUR_JSON := $(foreach cell,$(LONGEST_FIRST),$(CORNERS:%=$(BUILD)/char/%/$(cell).json))
CHAR_JSON := $(OUR_JSON) $(KIT_CELLS:%=$(BUILD)/char/$(KIT_CORNER)/%.json)

.PHONY: all views lef lib charcheck block hold rings bench-char compare-lib test pytest signoff \
    clean
.DELETE_ON_ERROR:

all: $(CHAR_JSON) views block $(BUILT_LIB) $(BUILD)/verilog/.done $(CHARCHECK_LIB)

views: $(STAMPS)

# one Magic run per topology, in its own folder, writes .mag, GDS and LEF
$(BUILD)/layout/%.done: layout/%.tcl layout/rules.tcl layout/paint.tcl
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && OVT_BUILD=$(abspath $(BUILD)) $(MAGIC) $(abspath $<) </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q "^Error\|can't read\|invalid command" $(BUILD)/layout/$*/magic.log && { tail -20 $(BUILD)/layout/$*/magic.log; exit 1; } || true
	touch $@

$(GDS) $(BUILT_LEF): $(STAMPS)
	test -f $@

# refresh the committed LEF from a fresh build
lef: views
	mkdir -p lef
	cp $(BUILT_LEF) lef/

# Extraction that signoff simulates, and so the characteriser too. A netlist is replaced
# only when its text changed, so that a rebuilt layout with the same devices and
# parasitics, or an edit of the configuration, does not start the characterisation again.
$(BUILD)/extracted/.done: $(GDS) $(CELLS:%=cells/%.cdl) signoff/ovtempo.toml
	rm -rf $(BUILD)/extracted/new
	mkdir -p $(BUILD)/extracted/new
	signoff extract --out $(BUILD)/extracted/run --to $(BUILD)/extracted/new signoff/ovtempo.toml $(CELLS) \
	    >$(BUILD)/extracted/extract.log 2>&1 || { tail -20 $(BUILD)/extracted/extract.log; exit 1; }
	for cell in $(CELLS); do \
	    cmp -s $(BUILD)/extracted/new/$$cell.spice $(BUILD)/extracted/$$cell.spice \
	        || cp $(BUILD)/extracted/new/$$cell.spice $(BUILD)/extracted/$$cell.spice || exit 1; \
	done
	touch $@

$(CELLS:%=$(BUILD)/extracted/%.spice): $(BUILD)/extracted/.done
	test -f $@

# one ngspice session for each cell and corner; kit cells run on the kit's SPICE
.SECONDEXPANSION:
$(BUILD)/char/%.json: $(CHAR_SOURCES) $(BUILD)/extracted/$$(notdir $$*).spice
	python3 char/char.py --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out $@

$(BUILD)/char/$(KIT_CORNER)/sky130_%.json: $(CHAR_SOURCES)
	python3 char/char.py --cell sky130_$* --corner $(KIT_CORNER) --out $@

define LIBERTY_RULE
$(BUILD)/lib/ovtempo__$(1).lib: $(CELLS:%=$(BUILD)/char/$(1)/%.json) char/liberty.py $(BUILT_LEF)
	python3 char/liberty.py --name ovtempo__$(1) --corner $(1) --results $(BUILD)/char --out $$@ $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call LIBERTY_RULE,$(corner))))

$(BUILD)/verilog/.done: $(BUILD)/lib/ovtempo__tt_085C_1v80.lib char/verilog.py
	python3 char/verilog.py --lib $< --out $(BUILD)/verilog
	touch $@

$(CHARCHECK_LIB): $(KIT_CELLS:%=$(BUILD)/char/$(KIT_CORNER)/%.json) char/liberty.py
	python3 char/liberty.py --name charcheck__$(KIT_CORNER) --corner $(KIT_CORNER) \
	    --results $(BUILD)/char --out $@ $(KIT_CELLS)

# refresh the committed Liberty and Verilog from a fresh build
lib: $(OUR_JSON) $(BUILT_LIB) $(BUILD)/verilog/.done
	mkdir -p lib verilog
	cp $(BUILT_LIB) lib/
	cp $(CELLS:%=$(BUILD)/verilog/%.v) verilog/
	mkdir -p verilog/blackbox
	cp $(BUILD)/verilog/blackbox/ovtempo__blackbox_pp.v verilog/blackbox/

charcheck: $(CHARCHECK_LIB)

# one session for each of our cells at each corner, with its CPU time, runs, time points
# and memory; a benchmark, not a test. A cell not drawn yet runs on its schematic:
#   make bench-char BENCH_CELLS=ovt_wchb_ref BENCH_NETLISTS='cells/{cell}.cdl' \
#       BENCH_CORNERS="tt_085C_1v80 ss_085C_1v80"
BENCH_CELLS ?= $(LONGEST_FIRST)
BENCH_CORNERS ?= tt_085C_1v80
BENCH_NETLISTS ?= $(abspath $(BUILD))/extracted/{cell}.spice
BENCH_NEEDS := $(if $(findstring $(BUILD)/extracted,$(BENCH_NETLISTS)),$(BUILD)/extracted/.done)
bench-char: $(BENCH_NEEDS)
	rm -rf $(BUILD)/bench-char
	pids=; for corner in $(BENCH_CORNERS); do \
	    python3 char/bench.py --corner $$corner --dir $(BUILD)/bench-char/$$corner \
	        --netlists '$(abspath $(BENCH_NETLISTS))' $(BENCH_CELLS) & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# every value of the committed Liberty against a fresh build, table by table
compare-lib: $(BUILT_LIB)
	status=0; for corner in $(CORNERS); do \
	    echo "== $$corner"; \
	    python3 char/compare_liberty.py lib/ovtempo__$$corner.lib \
	        $(BUILD)/lib/ovtempo__$$corner.lib || status=1; \
	done; exit $$status

block: $(BUILD)/block/ovtempo_rings.gds $(BUILD)/block/ovtempo_rings.spice

$(BUILD)/block/ovtempo_rings.odb: block/flow.tcl block/ovtempo_rings.v $(BUILT_LEF)
	mkdir -p $(BUILD)/block
	OVT_LEF_DIR=$(BUILD)/lef openroad -exit -no_init block/flow.tcl >$(BUILD)/block/flow.log 2>&1 \
	    || { tail -30 $(BUILD)/block/flow.log; exit 1; }

$(BUILD)/block/ovtempo_rings.gds: $(BUILD)/block/ovtempo_rings.odb block/merge_gds.py $(GDS)
	OVT_LEF_DIR=$(BUILD)/lef $(PYTHON_EXE) block/merge_gds.py

# flat extraction of the merged GDS with coupling capacitance, .ext files in their own folder
$(BUILD)/block/ovtempo_rings.spice: $(BUILD)/block/ovtempo_rings.gds block/extract.tcl
	rm -rf $(BUILD)/block/extract $@
	mkdir -p $(BUILD)/block/extract
	cd $(BUILD)/block/extract && OVT_BUILD=$(abspath $(BUILD)) $(MAGIC) $(abspath block/extract.tcl) </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q "^Error\|can't read\|invalid command" $(BUILD)/block/extract/magic.log && { tail -20 $(BUILD)/block/extract/magic.log; exit 1; } || true
	test -s $@

# Hold bench at tt on the extracted cells, outside signoff. The deck places ovt_wchb too,
# so this fails until the ovt_wchb layouts are built and extracted.
HOLD_NETLISTS := $(patsubst %,$(BUILD)/extracted/%.spice,ovt_celem2_ref ovt_celem2_lowvar \
    ovt_wchb_ref ovt_wchb_lowvar)
hold: $(HOLD_NETLISTS)
	python3 benches/hold_run.py --corner tt --dir $(BUILD)/hold $(HOLD_NETLISTS)

# rings bench at tt on the macro's extraction, outside signoff
rings: block $(BUILD)/extracted/.done
	python3 benches/rings/rings.py --corner tt --dir $(BUILD)/rings/tt

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/ovtempo.toml

# Pytest runs on one core, so the two signoff runs go beside it rather than after it. Each
# writes its own log, printed in turn once all three are done; any of them failing fails
# the target.
test: all
	rm -rf $(BUILD)/test
	mkdir -p $(BUILD)/test
	$(MAKE) pytest >$(BUILD)/test/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/ovtempo.toml >$(BUILD)/test/ovtempo.log 2>&1; library=$$?; \
	signoff run signoff/charcheck.toml >$(BUILD)/test/charcheck.log 2>&1; check=$$?; \
	wait $$tests; pytest=$$?; \
	for log in pytest ovtempo charcheck; do echo "== $$log"; cat $(BUILD)/test/$$log.log; done; \
	test $$pytest -eq 0 && test $$library -eq 0 && test $$check -eq 0

clean:
	rm -rf $(BUILD)
