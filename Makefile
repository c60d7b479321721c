PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all rtl gates test conversion trim review-r4 review-r5 ci clean

all: rtl gates

rtl: $(BUILD)/rtl/period_cap_ctrl.vvp

$(BUILD)/rtl/period_cap_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s period_cap_ctrl -o $@ $(RTL)

gates: $(BUILD)/gates/period_cap_ctrl.spice

$(BUILD)/gates/period_cap_ctrl.spice: $(RTL) flow/synth.tcl flow/gates_to_spice.py
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/gates/synth.log -c flow/synth.tcl
	$(PYTHON) flow/gates_to_spice.py $(BUILD)/gates/period_cap_ctrl.v $@

test: rtl
	$(PYTHON) -m pytest -q tests model

conversion: all
	$(SIGNOFF) sim signoff/period_cap.toml whole --corner tt

trim:
	$(SIGNOFF) sim signoff/period_cap.toml trim --corner tt
	cp $(BUILD)/signoff/period_cap.sim.trim/spec/trim/tt/trim.inc benches/trim.inc

clean:
	rm -rf $(BUILD)
