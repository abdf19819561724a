# Fleqo: benches, tests and sign-off

CONFIG := signoff/fleqo.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
GDS := build/gds/div4.gds

# one-bench targets; those on the drawn divider wait for its GDS
DIVIDER_BENCHES := div_sens supply_sweep
VCO_BENCHES := vco_band vco_balance vco_startup vco_startup_seeds vco_noise vco_pushing vco_tune_max vco_tx_mismatch vco_late_bias
BENCHES := $(DIVIDER_BENCHES) $(VCO_BENCHES)

.PHONY: all setup chain test saves signoff results gds layout-png output-waveform model sensitivity-curve tuning-curve div-free $(BENCHES)

all: test chain

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# whole chain at the typical corner, both ends of vtune
chain: setup $(GDS)
	signoff sim -j $(JOBS) $(CONFIG) chain --corner tt

test: setup
	python3 -m pytest -q tests

# each deck's .save lines, from its post script's list and the devices of the circuits
saves: setup
	python3 -m fleqo.saves

# one bench at one corner, nominal devices: make div_sens CORNER=slow_cold
$(DIVIDER_BENCHES): $(GDS)
$(BENCHES): setup
	signoff sim -j $(JOBS) $(CONFIG) $@ --corner $(CORNER) --samples 0

signoff: setup $(GDS)
	signoff run $(CONFIG)
	signoff run signoff/div4.toml

# sign-off run whose table and figures the README quotes
results: setup $(GDS)
	signoff run $(CONFIG)
	signoff run signoff/div4.toml
	mkdir -p doc/results
	cp build/signoff/fleqo/spec/table.md build/signoff/fleqo/spec/values.csv doc/results/
	cp build/signoff/div4/spec/table.md doc/results/div4_table.md
	cp build/signoff/div4/spec/values.csv doc/results/div4_values.csv
	git rev-parse --short HEAD > doc/results/commit

# drawn divider, built from its script on the kit's PCells
gds: $(GDS)

$(GDS): layout/div4.py | setup
	python3 layout/div4.py $@

# picture of the layout for the docs, committed
layout-png: $(GDS)
	klayout -zz -r layout/picture.py -rd gds=$(GDS) -rd png=doc/div4_layout.png

# divider output into its 50 ohm loads, extracted div4 at tt, committed
output-waveform: setup $(GDS)
	signoff sim $(CONFIG) div_sens --corner tt --samples 0 --out build/waveform
	python3 -m fleqo.output_waveform build/waveform/spec/div_sens/tt_fin_25000000000.0_pin_dbm_-6

# curves for the docs, through signoff for the kit and the extracted div4
CURVES := benches/curves.toml
CURVE_JOBS ?= 3
SENSITIVITY_CORNERS := tt,slow_hot
TUNING_CORNERS := tt,slow_hot,fast_cold
SENSITIVITY_RUN := FLEQO_JOBS=$(CURVE_JOBS) signoff sim -j 1 $(CURVES) sensitivity_curve --corner $(SENSITIVITY_CORNERS) --samples 0 --out build/curves/sensitivity
TUNING_RUN := signoff sim -j $(CURVE_JOBS) $(CURVES) tuning_curve --corner $(TUNING_CORNERS) --samples 0 --out build/curves/tuning

# divider threshold from 10 to 50 GHz at tt and slow_hot, its worst corner for sensitivity
sensitivity-curve: setup $(GDS)
	$(SENSITIVITY_RUN)
	python3 -m fleqo.benches.sensitivity_curve --collect build/curves/sensitivity --corners $(SENSITIVITY_CORNERS) --command "$(SENSITIVITY_RUN)"

# divider running free with no input, as the PLL sees it while the VCO is off, at every corner
DIV_FREE_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot

div-free: setup $(GDS)
	signoff sim -j $(JOBS) $(CURVES) div_free --corner $(DIV_FREE_CORNERS) --samples 0 --out build/curves/div_free

# VCO frequency, drive and KVCO over vtune at tt and the corners of the band edges
tuning-curve: setup
	$(TUNING_RUN)
	python3 -m fleqo.benches.tuning_curve --collect build/curves/tuning --corners $(TUNING_CORNERS) --command "$(TUNING_RUN)"

# real-number model in Verilator, with parameters fitted at one corner:
# make model CORNER=slow_hot, or make model PARAMS=my_params.txt
MODEL_DIR := build/model
MODEL_POINTS ?= 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
PARAMS ?= $(MODEL_DIR)/params_$(CORNER).txt

model: setup $(PARAMS) $(MODEL_DIR)/fleqo_model_sim
	printf '%s\n' $(MODEL_POINTS) > $(MODEL_DIR)/points.txt
	$(MODEL_DIR)/fleqo_model_sim +fleqo_params=$(PARAMS) +points=$(MODEL_DIR)/points.txt

$(MODEL_DIR)/fleqo_model_sim: model/fleqo_model.sv model/fleqo_model_tb.sv
	verilator --binary --timing -Wno-fatal --top-module fleqo_model_tb -Mdir $(MODEL_DIR)/obj -o fleqo_model_sim $^
	cp $(MODEL_DIR)/obj/fleqo_model_sim $@

# the model bench at one corner: block runs, the fit and its parameter file
$(MODEL_DIR)/params_%.txt: $(GDS)
	signoff sim $(CONFIG) model --corner $* --samples 0 --out $(MODEL_DIR)/fit_$*
	cp $(MODEL_DIR)/fit_$*/spec/model/$*/model_params.txt $@
