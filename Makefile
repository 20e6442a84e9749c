SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'
CORNER ?= tt_27C_1v80
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# kit standard cells that the schematics instance, extracted from the kit's layouts
KIT_CELLS := clkinv_2 dfrtp_1 dfxbp_1 dfxtp_1 inv_2

.PHONY: all deps netlist channel rtl layout lane model logic flow pi psij filter_rc iref_sweep test signoff clean

all: deps netlist channel rtl layout

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: deps $(NETLISTS)

# a parent netlist holds its children, so it is remade when they change
$(BUILD)/xschem/pi_slice.spice: xschem/pi_unit.sch xschem/pi_unit.sym
$(BUILD)/xschem/level_dac.spice: xschem/level_dac_tree.sch xschem/level_dac_tree.sym xschem/level_dac_mux.sch xschem/level_dac_mux.sym

$(BUILD)/kit_cells/stamp: layout/kit_cells.tcl Makefile
	@mkdir -p $(BUILD)/kit_cells
	KIT_CELLS="$(KIT_CELLS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/kit_cells.tcl < /dev/null > $(BUILD)/kit_cells.log 2>&1 || { tail -20 $(BUILD)/kit_cells.log; exit 1; }
	@for cell in $(KIT_CELLS); do test -s $(BUILD)/kit_cells/sky130_fd_sc_hd__$$cell.spice || { echo "no extracted netlist of $$cell"; exit 1; }; done
	@touch $@

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(BUILD)/kit_cells/stamp
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(BUILD)/xschem $*.sch > ../$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	$(PYTHON) -m model.netlist $@

channel: deps
	$(PYTHON) -m model.channel --out $(BUILD)/channel

# magic exits 0 on a failed script, so the script exits 1 itself and the gds is checked here
layout: $(BUILD)/layout/clock_path.gds $(BUILD)/clock_path/clock_path.spice

$(BUILD)/layout/clock_path.gds: layout/clock_path.tcl
	@mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/clock_path.tcl < /dev/null > $(BUILD)/layout.log 2>&1 || { tail -20 $(BUILD)/layout.log; exit 1; }
	@test -s $@ || { echo "layout/clock_path.tcl wrote no gds"; exit 1; }

# the drawn clock path's schematic for lvs, without the wire estimates that its layout replaces
$(BUILD)/clock_path/clock_path.spice: $(BUILD)/xschem/pi_slice.spice $(BUILD)/xschem/clk_chain.spice $(BUILD)/xschem/clk_couple.spice spice/clock_path.spice
	@mkdir -p $(@D)
	grep -hv '^cwire' $^ > $@

rtl:
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/sernap_rtl.vvp $(wildcard rtl/*.sv)

lane: all
	signoff sim signoff/sernap.toml lane --corner $(CORNER)

model: all
	signoff sim signoff/sernap.toml model --corner $(CORNER)

logic: deps rtl
	signoff sim signoff/sernap.toml logic --corner tt_27C_1v80

flow: rtl
	signoff sim signoff/sernap.toml flow --corner tt_27C_1v80

pi: netlist
	signoff sim signoff/sernap.toml pi --corner $(CORNER)

psij: netlist
	signoff sim signoff/sernap.toml psij --corner $(CORNER)

# the vddpi filter on the clock path extracted with resistance, once; every bench and CI keep
# capacitance-only extraction
filter_rc: all
	$(PYTHON) -m bench.filter_rc --corner $(CORNER)

# interpolator rows against the iref tolerance, at the slow cold and fast corners
iref_sweep: all
	$(PYTHON) -m bench.iref_sweep $(SWEEP)

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sernap.toml

clean:
	rm -rf $(BUILD)
