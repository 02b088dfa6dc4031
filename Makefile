# ovtempo: every view from source, the macro, and the tests

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
BUILD := build
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TOPOLOGIES := celem2
CELLS := ovt_celem2_ref ovt_celem2_lowvar

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
STAMPS := $(TOPOLOGIES:%=$(BUILD)/layout/%.done)

.PHONY: all views lef block test pytest signoff clean
.DELETE_ON_ERROR:

all: views block

views: $(STAMPS)

# one Magic run per topology, in its own folder, writes .mag, GDS and LEF
$(BUILD)/layout/%.done: layout/%.tcl layout/rules.tcl layout/paint.tcl
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && OVT_BUILD=$(abspath $(BUILD)) $(MAGIC) $(abspath $<) </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep -q "^Error\|can't read\|invalid command" $(BUILD)/layout/$*/magic.log && { tail -20 $(BUILD)/layout/$*/magic.log; exit 1; } || true
	touch $@

$(GDS) $(BUILT_LEF): $(STAMPS)

# refresh the committed LEF from a fresh build
lef: views
	mkdir -p lef
	cp $(BUILT_LEF) lef/

block: $(BUILD)/block/ovtempo_rings.gds

$(BUILD)/block/ovtempo_rings.odb: block/flow.tcl block/ovtempo_rings.v $(BUILT_LEF)
	mkdir -p $(BUILD)/block
	OVT_LEF_DIR=$(BUILD)/lef openroad -exit -no_init block/flow.tcl >$(BUILD)/block/flow.log 2>&1 \
	    || { tail -30 $(BUILD)/block/flow.log; exit 1; }

$(BUILD)/block/ovtempo_rings.gds: $(BUILD)/block/ovtempo_rings.odb block/merge_gds.py $(GDS)
	OVT_LEF_DIR=$(BUILD)/lef $(PYTHON_EXE) block/merge_gds.py

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run signoff/ovtempo.toml

test: all
	$(MAKE) pytest
	signoff run signoff/ovtempo.toml

clean:
	rm -rf $(BUILD)
