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

.PHONY: all test logic-reset logic-bench logic-figures notch spur-mismatch layout core clean

all: $(BUILD)/sequencer.spice


# measurement code and logic benches
test: logic-reset logic-bench
	$(PYTHON) -m pytest -q tests

logic-figures: logic-reset logic-bench

# null depth at typical, whole circuit on transistors
notch: all
	signoff sim signoff/notch.toml notch --corner tt --samples 0

# ripple spur of the eight mismatch samples, about 3 CPU-hours, outside CI
spur-mismatch: all layout
	signoff sim -j $(JOBS) --out $(BUILD)/spur_mismatch benches/spur_mismatch.toml spur --corner tt --samples 8; \
	status=$$?; \
	{ echo "# written by make spur-mismatch from the values of its signoff run"; \
	  grep -E '^(row,|ripple_spur)' $(BUILD)/spur_mismatch/spec/values.csv; } > $(BUILD)/spur_mismatch.csv && \
	cp $(BUILD)/spur_mismatch.csv doc/ && exit $$status

# drawn core at slow_cold, extracted
core: layout
	signoff sim signoff/core.toml core --corner slow_cold --samples 0

$(BUILD):
	mkdir -p $@

# matched core
layout: $(BUILD)/gds/vtc_array.gds

$(BUILD)/gds/vtc_array.gds: layout/vtc_array.py netlists/vtc_array.spice
	$(KLAYOUT_PYTHON) layout/vtc_array.py netlists/vtc_array.spice $@

doc/vtc_array.png: $(BUILD)/gds/vtc_array.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

$(BUILD)/sequencer.json: rtl/sequencer.sv flow/synth.tcl | $(BUILD)
	BUILD=$(BUILD) yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl

$(BUILD)/sequencer.spice: $(BUILD)/sequencer.json flow/netlist.py
	$(PYTHON) flow/netlist.py $< $(KIT_SPICE) $@

# logic benches
$(BUILD)/sequencer_reset_tb.vvp: tests/sequencer_reset_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -o $@ $^

$(BUILD)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -o $@ $^

logic-reset: $(BUILD)/sequencer_reset_tb.vvp
	$(VVP) $<

logic-bench: $(BUILD)/sequencer_tb.vvp
	$(VVP) $<

clean:
	rm -rf $(BUILD)
