# dpa build and test targets
PYTHON ?= python3
BUILD := build

.PHONY: all rtl test check sim signoff blocks crossings clean

all: rtl

rtl: $(BUILD)/dpa_cal_cosim.so

# vlnggen takes its output name from a source ending in .v, so the wrapper is copied
# under that name. Verilator still parses it as SystemVerilog.
$(BUILD)/dpa_cal_cosim.so: rtl/dpa_cal.sv rtl/dpa_cal_cosim.sv
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cp rtl/dpa_cal.sv $(BUILD)/vlnggen/dpa_cal.sv
	cp rtl/dpa_cal_cosim.sv $(BUILD)/vlnggen/dpa_cal_cosim.v
	cd $(BUILD)/vlnggen && ngspice vlnggen dpa_cal_cosim.v dpa_cal.sv
	cp $(BUILD)/vlnggen/dpa_cal_cosim.so $@

test: rtl
	$(PYTHON) -m pytest -q tests

check: test layout
	signoff run signoff/core.toml
	signoff run signoff/dpa.toml

sim: rtl layout
	signoff sim signoff/dpa.toml system --corner tt

signoff: rtl layout
	signoff run signoff/core.toml
	signoff run signoff/dpa.toml

# block benches at every corner, outside CI: make -j8 blocks
BLOCKS := cell lines amp bias comp cosim
CORNERS := tt slow slow_cold fast
BLOCK_RUNS := $(foreach bench,$(BLOCKS),$(foreach corner,$(CORNERS),$(BUILD)/blocks/$(bench).$(corner).txt))

blocks: $(BLOCK_RUNS)
	cat $(BLOCK_RUNS)

$(BUILD)/blocks/%.txt: rtl layout
	mkdir -p $(BUILD)/blocks
	signoff sim signoff/dpa.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out $(BUILD)/blocks/$* > $@.part
	mv $@.part $@

# short benches at the crossings of signoff/crossings.toml, outside CI: make -j8 crossings
CROSSING_BENCHES := cell lines bias comp sp icq
CROSSINGS := fast_hot_low fast_hot slow_cold_high typical_wcs_passives typical_bcs_passives
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(BUILD)/crossings/$(bench).$(corner).txt))

crossings: $(CROSSING_RUNS)
	cat $(CROSSING_RUNS)

$(BUILD)/crossings/%.txt: rtl layout
	mkdir -p $(BUILD)/crossings
	signoff sim signoff/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 1 --out $(BUILD)/crossings/$* > $@.part
	mv $@.part $@

# drawn core and its picture; CI builds the GDS from the script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHONDONTWRITEBYTECODE=1

.PHONY: layout layout-plot

layout: $(BUILD)/gds/dpa_core.gds

$(BUILD)/gds/dpa_core.gds: layout/dpa_core.py
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/dpa_core.py $@

layout-plot: $(BUILD)/gds/dpa_core.gds
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) doc/plot_layout.py $(BUILD)/gds/dpa_core.gds doc/core_layout.png

# calibration error split on the CI seed, outside CI: make split
# SPLIT_OPTIONS=--schematic runs the core's schematic in place of its extraction
.PHONY: split

split: rtl layout
	signoff sim signoff/dpa.toml split --corner tt --samples 20 -j 4 $(SPLIT_OPTIONS) --out $(BUILD)/split
	$(PYTHON) benches/split_sigma.py $(BUILD)/split/spec

clean:
	rm -rf $(BUILD) spec
