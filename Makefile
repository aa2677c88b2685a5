PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD := build
PYTHON ?= python3
IVERILOG ?= iverilog -g2012 -Wall -Wno-timescale
VVP ?= vvp -n

export PDK_ROOT

.PHONY: all test logic-reset logic-bench logic-figures notch clean

all: $(BUILD)/sequencer.spice


# measurement code and logic benches
test: logic-reset logic-bench
	$(PYTHON) -m pytest -q tests

logic-figures: logic-reset logic-bench

# null depth at typical, whole circuit on transistors
notch: all
	signoff sim signoff/notch.toml notch --corner tt --samples 0

$(BUILD):
	mkdir -p $@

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
