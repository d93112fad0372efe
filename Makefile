CONFIG := signoff/hopin.toml
CORNER ?= tt
FTONE ?= 20e6
BENCH ?= calibrate
PYTHON_EXE ?= python3

.PHONY: all calibrate bench rtl test test-python test-rtl signoff pending plots clean fsm_flow

all: calibrate

# whole-circuit calibration at one corner and tone
calibrate: rtl extracted
	signoff sim $(CONFIG) calibrate --corner $(CORNER) --at ftone=$(FTONE) --samples 0

# only the command benches take the tone frequency
TONE_BENCHES := calibrate response bracket

bench: rtl extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 \
		$(if $(filter $(BENCH),$(TONE_BENCHES)),--at ftone=$(FTONE))

# the FSM through the stock OpenROAD flow into build/fsm_flow, timed at the slow and fast corners
fsm_flow:
	python3 benches/fsm_flow.py

rtl: build/rtl/hopin_fsm.vvp

build/rtl/hopin_fsm.vvp: rtl/hopin_fsm.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: test-python test-rtl

test-python:
	python3 -m pytest -q tests

test-rtl: rtl build/model/model_check.vvp
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/hopin_fsm_tb.vvp tests/rtl/hopin_fsm_tb.sv rtl/hopin_fsm.sv
	vvp -n build/rtl/hopin_fsm_tb.vvp | tee build/rtl/hopin_fsm_tb.log
	@tail -n 1 build/rtl/hopin_fsm_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'
	vvp -n build/model/model_check.vvp +params=$(SYNTHETIC_PARAMS) | tee build/model/model_check.log
	@tail -n 1 build/model/model_check.log | grep -Eq '^[0-9]+ passed, 0 failed$$'

# real-number model of the biquad, limiters and phase detector around the FSM
MODEL_SOURCES := model/hopin_params.sv model/hopin_input.sv model/hopin_biquad.sv \
	model/hopin_limiter.sv model/hopin_phase_detector.sv model/hopin_model.sv rtl/hopin_fsm.sv
SYNTHETIC_PARAMS := tests/cases/model_params_synthetic.txt
PARAMS ?= $(SYNTHETIC_PARAMS)
Q ?= 1

.PHONY: model model_calibrate model_im3 model_linearity synthetic_params fsm_bench fsm_reset

model: build/model/hopin_run.vvp

build/model/hopin_run.vvp: $(MODEL_SOURCES) model/hopin_run.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/model/model_check.vvp: $(MODEL_SOURCES) tests/rtl/hopin_model_check.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/model/fsm_bench.vvp: $(MODEL_SOURCES) tests/rtl/hopin_fsm_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/model/fsm_reset.vvp: $(MODEL_SOURCES) tests/rtl/hopin_fsm_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# one calibration of the model, at FTONE
model_calibrate: model
	vvp -n build/model/hopin_run.vvp +params=$(PARAMS) +ftone=$(FTONE) +q=$(Q)

# IM3 at a fixed CODE and HALF; RECORD_US lengthens the record
model_im3: model
	vvp -n build/model/hopin_run.vvp +params=$(PARAMS) +im3 +code=$(CODE) +half=$(HALF) +q=$(Q) \
		$(if $(RECORD_US),+record_us=$(RECORD_US))

# w0 at every band and kept value
model_linearity: model
	vvp -n build/model/hopin_run.vvp +params=$(PARAMS) +linearity

synthetic_params:
	python3 scripts/synthetic_params.py $(SYNTHETIC_PARAMS)

# The bench exits 0 once it has run every case, failed or not, and its figure
# failures carries the verdict. The reset test exits 1 on an unknown output.
fsm_bench: build/model/fsm_bench.vvp
	vvp -n build/model/fsm_bench.vvp +params=$(SYNTHETIC_PARAMS)

fsm_reset: build/model/fsm_reset.vvp
	vvp -n build/model/fsm_reset.vvp +params=$(SYNTHETIC_PARAMS)

signoff: rtl extracted
	signoff run $(CONFIG)

# datasheet plots: the notch at three corners, the calibration trace and w0 from the model
space := $(subst ,, )
comma := ,
SIM_RUNS := build/signoff/hopin.sim
RESPONSE_RUNS := $(subst $(space),$(comma),$(foreach corner,tt ss_cold ff_hot,$(SIM_RUNS).response/spec/response/$(corner)_ftone_20000000.0))

plots: rtl extracted
	python3 -m pip install --quiet --no-cache-dir matplotlib
	signoff sim $(CONFIG) response --corner tt,ss_cold,ff_hot --at ftone=20e6 --samples 0 -j 3
	signoff sim $(CONFIG) calibrate --corner tt --at ftone=20e6 --samples 0
	signoff sim $(CONFIG) model --corner tt --samples 0
	python3 scripts/plots.py $(RESPONSE_RUNS) $(SIM_RUNS).calibrate/spec/calibrate/tt_ftone_20000000.0 \
		$(SIM_RUNS).model/spec/model/tt doc

pending:
	@cat signoff/pending

clean:
	rm -rf build

# drawn biquad core
.PHONY: layout layout_png extracted
layout:
	$(PYTHON_EXE) layout/biquad.py build/layout/biquad.gds

# Magic's extraction of the core with its parallel fingers folded, which the models
# configuration simulates in place of the schematic
extracted: layout
	signoff extract signoff/biquad.toml biquad
	python3 layout/fold.py build/extracted/biquad.spice build/extracted/biquad_folded.spice

# picture of the drawn core in the documents
layout_png:
	$(PYTHON_EXE) layout/biquad.py build/layout/biquad.gds --png doc/layout.png

# block benches at the crossing corners, outside CI
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ff_hot_low_supply,ff_hot_passives_high,ss_cold_passives_low,ss_hot
CROSSING_BENCHES := gm_tuned biquad dac dac_step buffer mux startup tuning bp_load stability cm_kick
CROSSING_OUT ?= build/signoff/crossings
CORES ?= 2

.PHONY: crossings crossings_range crossings_passband range_end_mismatch
crossings:
	signoff validate $(CROSSING_CONFIG)
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(CORES) --out $(CROSSING_OUT)

# tuning range at every crossing of the supply and temperature ends, then a calibration at
# each range end where it lies nearest the tone range (16 MHz at ff, 1.98 V, -40 C and 24 MHz
# at ss, 1.62 V, 85 C)
# one word: a continued line would put a space in the list
CROSSING_TT_CORNERS := tt_cold_low_supply,tt_cold_high_supply,tt_hot_low_supply,tt_hot_high_supply
CROSSING_RANGE_CORNERS := $(CROSSING_TT_CORNERS),ss_cold_high_supply,ss_hot,ss_hot_high_supply,ff_cold_low_supply
CROSSING_RANGE_CORNERS := $(CROSSING_RANGE_CORNERS),ff_cold_high_supply,ff_hot_low_supply
CROSSING_RANGE_OUT ?= build/signoff/crossings_range

crossings_range: rtl extracted
	signoff validate $(CROSSING_CONFIG)
	status=0; \
	signoff sim $(CROSSING_CONFIG) tuning --corner $(CROSSING_RANGE_CORNERS) --samples 0 -j $(CORES) \
		--out $(CROSSING_RANGE_OUT)/tuning || status=1; \
	signoff sim $(CROSSING_CONFIG) calibrate --corner ff_cold_high_supply --at ftone=16e6 --samples 0 \
		--out $(CROSSING_RANGE_OUT)/low_end || status=1; \
	signoff sim $(CROSSING_CONFIG) calibrate --corner ss_hot --at ftone=24e6 --samples 0 \
		--out $(CROSSING_RANGE_OUT)/high_end || status=1; \
	exit $$status

# passband gains with the notch calibrated to each end and the middle of the tone range, at
# the same crossings
CROSSING_PASSBAND_OUT ?= build/signoff/crossings_passband

crossings_passband: extracted
	signoff validate $(CROSSING_CONFIG)
	signoff sim $(CROSSING_CONFIG) passband --corner $(CROSSING_RANGE_CORNERS) --at ftone=16e6,20e6,24e6 \
		--samples 0 -j $(CORES) --out $(CROSSING_PASSBAND_OUT)

# mismatch calibrations at the range ends, samples 1 to 4 of the fixed seeds
RANGE_END_SAMPLES ?= 4
RANGE_END_OUT ?= build/signoff/range_end_mismatch

# a missed row in the first case must not skip the second, so both run before the exit status
range_end_mismatch: rtl extracted
	status=0; \
	signoff sim $(CONFIG) calibrate --corner ss_cold --at ftone=24e6 --samples $(RANGE_END_SAMPLES) \
		-j $(CORES) --out $(RANGE_END_OUT)/ss_cold_24mhz || status=1; \
	signoff sim $(CONFIG) calibrate --corner ff_hot --at ftone=16e6 --samples $(RANGE_END_SAMPLES) \
		-j $(CORES) --out $(RANGE_END_OUT)/ff_hot_16mhz || status=1; \
	exit $$status

# core budget table, doc/budget.rst, from the schematic at tt
.PHONY: budget
budget:
	signoff sim $(CONFIG) budget --corner tt --samples 0
