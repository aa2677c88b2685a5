PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD := build
PYTHON ?= python3
IVERILOG ?= iverilog -g2012 -Wall -Wno-timescale
VVP ?= vvp -n
# the kit's PCells need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# cores for the runs outside CI
JOBS ?= 8

export PDK_ROOT

.PHONY: all model null-sweep error-budget python test logic-reset logic-bench logic-figures notch spur-mismatch reset-run crossed layout core plots clean model-corners

all: $(BUILD)/sequencer.spice model


# python packages that the measurement code, the tests and the layout script import
python: $(BUILD)/python.stamp

$(BUILD)/python.stamp: requirements.txt | $(BUILD)
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# measurement code and logic benches
test: python model logic-reset logic-bench
	$(PYTHON) -m pytest -q tests

logic-figures: logic-reset logic-bench

# null depth at typical, whole circuit on transistors
notch: all python layout
	signoff sim signoff/notch.toml notch --corner tt --samples 0

# ripple spur of the eight mismatch samples, about 3 CPU-hours, outside CI
spur-mismatch: all layout
	signoff sim -j $(JOBS) --out $(BUILD)/spur_mismatch benches/spur_mismatch.toml spur --corner tt --samples 8; \
	status=$$?; \
	{ echo "# written by make spur-mismatch from the values of its signoff run"; \
	  grep -E '^(row,|ripple_spur)' $(BUILD)/spur_mismatch/spec/values.csv; } > $(BUILD)/spur_mismatch.csv && \
	cp $(BUILD)/spur_mismatch.csv doc/ && exit $$status

# whole circuit from the supply ramp and reset at slow_hot, about 26 CPU-min, outside CI
reset-run: all python layout
	signoff sim --out $(BUILD)/reset_run benches/reset.toml reset --corner slow_hot --samples 0; \
	status=$$?; \
	{ echo "# written by make reset-run from the values of its signoff run"; \
	  grep -E '^(row,|hold_off_past_lock|enabled_frames_in_time)' $(BUILD)/reset_run/spec/values.csv; } > $(BUILD)/reset_run.csv && \
	cp $(BUILD)/reset_run.csv doc/ && exit $$status

# shortest benches at the crossings that the locked corners leave out, outside CI
CROSSED := slow_cold_high,fast_hot_low,slow_hot_fast_passives,fast_hot_slow_passives,typical_slow_passives,typical_fast_passives
crossed: all python layout
	signoff sim -j $(JOBS) --out $(BUILD)/crossed benches/crossed.toml supply noise timing --corner $(CROSSED) --samples 0; \
	status=$$?; \
	signoff sim -j $(JOBS) --out $(BUILD)/crossed_startup benches/crossed.toml startup --corner $(CROSSED) --samples 0 --at ramp=100n \
	  || status=1; \
	{ echo "# written by make crossed from the values of its two signoff runs"; \
	  cat $(BUILD)/crossed/spec/values.csv; grep -v '^row,' $(BUILD)/crossed_startup/spec/values.csv || true; } > $(BUILD)/crossed.csv && \
	cp $(BUILD)/crossed.csv doc/ && exit $$status

# model bench at every corner, whose printed parameters both sweeps below read; outside CI
MODEL_CORNERS := tt,slow_cold,slow_hot,fast_hot
model-corners: all python layout
	signoff sim -j $(JOBS) --out $(BUILD)/model_corners signoff/notch.toml model --corner $(MODEL_CORNERS) --samples 0; \
	echo $$? > $(BUILD)/model_corners.status

# the model's null over band, code and arrival, and its beamforming gain, tt parameters
null-sweep: model-corners
	$(PYTHON) scripts/model_sweeps.py null-sweep $(BUILD)/model_corners tt $(BUILD)/null_sweep.csv \
	  --header "written by make null-sweep on $$(date -u +%F): real-number model, parameters from the model bench at tt (extracted array), no ripple" && \
	cp $(BUILD)/null_sweep.csv doc/ && exit $$(cat $(BUILD)/model_corners.status)

# rejection loss of each effect alone at code 15 and 100 MHz, parameters from each corner
error-budget: model-corners
	$(PYTHON) scripts/model_sweeps.py error-budget $(BUILD)/model_corners $(MODEL_CORNERS) $(BUILD)/error_budget.csv \
	  --header "written by make error-budget on $$(date -u +%F): real-number model, code 15, 100 MHz, parameters from the model bench at each corner (extracted array)" && \
	cp $(BUILD)/error_budget.csv doc/ && exit $$(cat $(BUILD)/model_corners.status)

# drawn core at slow_cold, extracted
core: layout
	signoff sim signoff/core.toml core --corner slow_cold --samples 0

$(BUILD):
	mkdir -p $@

# matched core
layout: $(BUILD)/gds/vtc_array.gds

$(BUILD)/gds/vtc_array.gds: layout/vtc_array.py netlists/vtc_array.spice | $(BUILD)/python.stamp
	$(KLAYOUT_PYTHON) layout/vtc_array.py netlists/vtc_array.spice $@

doc/vtc_array.png: $(BUILD)/gds/vtc_array.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# model's null sweep, drawn from the table that make null-sweep records
PLOTS := doc/null_frequency.png doc/null_angle.png doc/bf_gain.png
plots: $(PLOTS)

$(PLOTS) &: doc/null_sweep.csv scripts/plots.py | $(BUILD)/python.stamp
	$(PYTHON) scripts/plots.py doc/null_sweep.csv doc

$(BUILD)/sequencer.json: rtl/sequencer.sv flow/synth.tcl | $(BUILD)
	BUILD=$(BUILD) yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl

$(BUILD)/sequencer.spice: $(BUILD)/sequencer.json flow/netlist.py
	$(PYTHON) flow/netlist.py $< $(KIT_SPICE) $@

# real-number model, run by the notch and model benches
model: $(BUILD)/notch_run.vvp

$(BUILD)/notch_run.vvp: model/notch_model.sv model/notch_run.sv | $(BUILD)
	$(IVERILOG) -o $@ $^

# logic benches
$(BUILD)/sequencer_reset_tb.vvp: tests/sequencer_reset_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -o $@ $^

$(BUILD)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv model/notch_model.sv | $(BUILD)
	$(IVERILOG) -o $@ $^

logic-reset: $(BUILD)/sequencer_reset_tb.vvp
	$(VVP) $<

logic-bench: $(BUILD)/sequencer_tb.vvp
	$(VVP) $<

clean:
	rm -rf $(BUILD)
