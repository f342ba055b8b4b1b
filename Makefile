# dpa build and test targets
PYTHON ?= python3
BUILD := build

.PHONY: all rtl test check sim signoff blocks clean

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

check: test
	signoff run signoff/dpa.toml

sim: rtl
	signoff sim signoff/dpa.toml system --corner tt

signoff: rtl
	signoff run signoff/dpa.toml

# block benches at every corner, outside CI: make -j8 blocks
BLOCKS := cell lines amp bias comp cosim
CORNERS := tt slow slow_cold fast
BLOCK_RUNS := $(foreach bench,$(BLOCKS),$(foreach corner,$(CORNERS),$(BUILD)/blocks/$(bench).$(corner).txt))

blocks: $(BLOCK_RUNS)
	cat $(BLOCK_RUNS)

$(BUILD)/blocks/%.txt: rtl
	mkdir -p $(BUILD)/blocks
	signoff sim signoff/dpa.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out $(BUILD)/blocks/$* > $@.part
	mv $@.part $@

clean:
	rm -rf $(BUILD) spec
