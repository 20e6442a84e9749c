SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'
CORNER ?= tt_27C_1v80

.PHONY: all deps netlist channel rtl lane model logic pi test signoff clean

all: deps netlist channel rtl

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: deps $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(BUILD)/xschem $*.sch > ../$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	$(PYTHON) -m model.netlist $@

channel: deps
	$(PYTHON) -m model.channel --out $(BUILD)/channel

rtl:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/sernap_rtl.vvp $(wildcard rtl/*.sv)

lane: all
	signoff sim signoff/sernap.toml lane --corner $(CORNER)

model: all
	signoff sim signoff/sernap.toml model --corner $(CORNER)

logic: deps rtl
	signoff sim signoff/sernap.toml logic --corner tt_27C_1v80

pi: netlist
	signoff sim signoff/sernap.toml pi --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sernap.toml

clean:
	rm -rf $(BUILD)
