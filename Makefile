PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
VENV := $(BUILD)/venv
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all rtl gates venv layout rules test conversion trim review-r1 review-r4 review-r5 tdc-fine clean

all: rtl gates layout

rtl: $(BUILD)/rtl/period_cap_ctrl.vvp

$(BUILD)/rtl/period_cap_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s period_cap_ctrl -o $@ $(RTL)

gates: $(BUILD)/gates/period_cap_ctrl.spice

$(BUILD)/gates/period_cap_ctrl.spice: $(RTL) flow/synth.tcl flow/gates_to_spice.py
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/gates/synth.log -c flow/synth.tcl
	$(PYTHON) flow/gates_to_spice.py $(BUILD)/gates/period_cap_ctrl.v $@

venv: $(VENV)/installed

# the stamp is written last, so an interrupted install is repeated
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

layout: $(BUILD)/layout/tdc_core.gds

$(BUILD)/layout/%.gds: layout/tdc_core.py $(VENV)/installed
	mkdir -p $(dir $@)
	$(VENV)/bin/python layout/tdc_core.py $@ $*

rules: $(BUILD)/layout/tdc_core.gds
	$(VENV)/bin/python layout/rule_check.py $< --cell tdc_core

test: rtl venv rules
	$(VENV)/bin/python -m pytest -q tests model/tests

conversion: all
	$(SIGNOFF) sim signoff/period_cap.toml whole --corner tt --samples 0 --at csense=2e-12 --out $(BUILD)/conversion
	$(PYTHON) benches/conversion_codes.py $(BUILD)/conversion

trim:
	$(SIGNOFF) sim signoff/period_cap.toml trim --corner tt
	cp $(BUILD)/signoff/period_cap.sim.trim/spec/trim/tt/trim.inc benches/trim.inc

review-r1: all
	$(SIGNOFF) sim signoff/period_cap.toml whole --corner tt --samples 0 --at vdd=1.08,1.32 --out $(BUILD)/review_r1

review-r4:
	$(SIGNOFF) sim signoff/period_cap.toml comparator --corner ss_cold --at vdd=1.08,1.32 --out $(BUILD)/review_r4

review-r5:
	$(SIGNOFF) sim signoff/period_cap.toml tspc_hold --corner ss_hot --out $(BUILD)/review_r5

tdc-fine:
	$(SIGNOFF) sim signoff/period_cap.toml tdc --corner tt --samples 0 --at tmax=5p --out $(BUILD)/tdc_fine

clean:
	rm -rf $(BUILD)
