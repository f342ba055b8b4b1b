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

check: test layout model
	signoff run signoff/core.toml
	signoff run signoff/dpa.toml

sim: rtl layout
	signoff sim signoff/dpa.toml system --corner tt

signoff: rtl layout model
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

# the amplifier model (model/): make model, and its sweeps outside CI
MODEL_CORNERS := tt slow slow_cold fast
MODEL_FITS := $(foreach corner,$(MODEL_CORNERS),$(BUILD)/model/fit/$(corner)/parameters.json)

.PHONY: model model-fits oip3 p1db cal32 codes-plot

model: $(BUILD)/model/dpa_amp.osdi

$(BUILD)/model/dpa_amp.osdi: model/dpa_amp.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

# each corner's parameters come from one run each of the model, model_codes, model_linearity and model_modes benches
MODEL_BIAS_FITS := $(MODEL_FITS:parameters.json=bias.json)
MODEL_LINEARITY_FITS := $(MODEL_FITS:parameters.json=linearity.json)
MODEL_MODES_FITS := $(MODEL_FITS:parameters.json=modes.json)

model-fits: $(MODEL_FITS) $(MODEL_BIAS_FITS) $(MODEL_LINEARITY_FITS) $(MODEL_MODES_FITS)

$(BUILD)/model/fit/%/parameters.json: $(BUILD)/model/dpa_amp.osdi $(BUILD)/gds/dpa_core.gds
	mkdir -p $(BUILD)/model/fit
	signoff sim signoff/dpa.toml model --corner $* -j 1 --out $(BUILD)/model/fit/$*.run > $(BUILD)/model/fit/$*.txt
	mkdir -p $(@D)
	cp $(BUILD)/model/fit/$*.run/spec/model/$*/parameters.json $@

$(BUILD)/model/fit/%/bias.json: $(BUILD)/model/dpa_amp.osdi $(BUILD)/gds/dpa_core.gds
	mkdir -p $(BUILD)/model/fit
	signoff sim signoff/dpa.toml model_codes --corner $* -j 1 --out $(BUILD)/model/fit/$*.codes > $(BUILD)/model/fit/$*.codes.txt
	mkdir -p $(@D)
	cp $(BUILD)/model/fit/$*.codes/spec/model_codes/$*/codes.csv $(@D)/
	cp $(BUILD)/model/fit/$*.codes/spec/model_codes/$*/parameters.json $@

# model_oip3 is judged at tt only, so a miss at another corner still leaves that corner's fit;
# the copy fails only when the run left none
$(BUILD)/model/fit/%/linearity.json: $(BUILD)/model/dpa_amp.osdi $(BUILD)/gds/dpa_core.gds
	mkdir -p $(BUILD)/model/fit
	signoff sim signoff/dpa.toml model_linearity --corner $* -j 1 --out $(BUILD)/model/fit/$*.linearity > $(BUILD)/model/fit/$*.linearity.txt \
		|| echo "model_linearity at $*: a row missed or the run failed, see $(BUILD)/model/fit/$*.linearity.txt"
	mkdir -p $(@D)
	cp $(BUILD)/model/fit/$*.linearity/spec/model_linearity/$*/parameters.json $@

# the power-down rows are stretch rows, so a miss still leaves the corner's fit, as for linearity.json
$(BUILD)/model/fit/%/modes.json: $(BUILD)/model/dpa_amp.osdi $(BUILD)/gds/dpa_core.gds
	mkdir -p $(BUILD)/model/fit
	signoff sim signoff/dpa.toml model_modes --corner $* -j 1 --out $(BUILD)/model/fit/$*.modes > $(BUILD)/model/fit/$*.modes.txt \
		|| echo "model_modes at $*: a row missed or the run failed, see $(BUILD)/model/fit/$*.modes.txt"
	mkdir -p $(@D)
	cp $(BUILD)/model/fit/$*.modes/spec/model_modes/$*/parameters.json $@

# sweeps on the model; a sweep with failures still leaves its record
oip3 p1db cal32: $(MODEL_FITS) $(MODEL_BIAS_FITS) $(MODEL_LINEARITY_FITS) $(MODEL_MODES_FITS) $(BUILD)/model/dpa_amp.osdi
	$(PYTHON) model/sweeps.py $@ $(MODEL_FITS) --record $(BUILD)/model/$@.txt

cal32: rtl

# cell current against code at every corner, with the model's fitted lines
codes-plot: $(MODEL_BIAS_FITS)
	$(PYTHON) doc/plot_codes.py doc/codes.png $(dir $(MODEL_FITS))

# the calibration logic: RTL benches and the OpenROAD flow (flow/)
.PHONY: logic flow

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/flow.py

# datasheet plots (doc/)
# The runs go one bench at a time, each on DATASHEET_JOBS cores: make datasheet-plots DATASHEET_JOBS=3
DATASHEET_JOBS ?= 3
DATASHEET := $(BUILD)/datasheet
DATASHEET_PLOTS := doc/sparams.png doc/stability.png doc/group_delay.png doc/power_sweep.png \
	doc/calibration.png doc/icq_spread.png
.PHONY: datasheet-plots datasheet-runs

datasheet-plots: $(DATASHEET_PLOTS)

datasheet-runs: $(DATASHEET)/sp.txt $(DATASHEET)/psweep.txt $(DATASHEET)/system.txt $(DATASHEET)/icq.txt

$(DATASHEET)/sp.txt: rtl layout
	mkdir -p $(DATASHEET)
	signoff sim signoff/dpa.toml sp --corner tt,slow,slow_cold,fast -j $(DATASHEET_JOBS) --out $(DATASHEET)/sp > $@.part
	mv $@.part $@

$(DATASHEET)/psweep.txt: rtl layout benches/psweep.sp benches/psweep_post.py
	mkdir -p $(DATASHEET)
	signoff sim signoff/dpa.toml psweep --corner tt,slow -j $(DATASHEET_JOBS) --out $(DATASHEET)/psweep > $@.part
	mv $@.part $@

$(DATASHEET)/system.txt: rtl layout
	mkdir -p $(DATASHEET)
	signoff sim signoff/dpa.toml system --corner tt -j $(DATASHEET_JOBS) --out $(DATASHEET)/system > $@.part
	mv $@.part $@

$(DATASHEET)/icq.txt: rtl layout
	mkdir -p $(DATASHEET)
	signoff sim signoff/dpa.toml icq --corner tt --samples 20 -j $(DATASHEET_JOBS) --out $(DATASHEET)/icq > $@.part
	mv $@.part $@

doc/sparams.png: doc/plot_sparams.py $(DATASHEET)/sp.txt
	$(PYTHON) doc/plot_sparams.py $(DATASHEET)/sp/spec/sp $@

doc/stability.png: doc/plot_stability.py $(DATASHEET)/sp.txt
	$(PYTHON) doc/plot_stability.py $(DATASHEET)/sp/spec/sp $@

doc/group_delay.png: doc/plot_group_delay.py $(DATASHEET)/sp.txt
	$(PYTHON) doc/plot_group_delay.py $(DATASHEET)/sp/spec/sp $@

doc/power_sweep.png: doc/plot_power_sweep.py $(DATASHEET)/psweep.txt
	$(PYTHON) doc/plot_power_sweep.py $(DATASHEET)/psweep/spec/psweep $@

doc/calibration.png: doc/plot_calibration.py $(DATASHEET)/system.txt
	$(PYTHON) doc/plot_calibration.py $(DATASHEET)/system/spec/system/tt $@

doc/icq_spread.png: doc/plot_icq_spread.py $(DATASHEET)/icq.txt
	$(PYTHON) doc/plot_icq_spread.py $(DATASHEET)/icq/spec/icq $@

clean:
	rm -rf $(BUILD) spec
