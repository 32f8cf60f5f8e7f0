CELLS := dbb_switch hold_caps lift_driver edge_driver mux bias out_clamp
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/wake_ctrl.spice
PYTHON ?= python3
CROSSING_BENCHES ?= sfdr mux edge_driver

.PHONY: all netlists logic test signoff sfdr crossings clean
all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

logic: build/netlists/wake_ctrl.spice

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/trackhold.toml

clean:
	rm -rf build

build/logic/wake_ctrl.json: rtl/wake_ctrl.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl -- build/logic/wake_ctrl

build/netlists/wake_ctrl.spice: build/logic/wake_ctrl.json rtl/netlist_spice.py
	@mkdir -p $(@D)
	$(PYTHON) rtl/netlist_spice.py $< $@

sfdr: netlists
	signoff sim signoff/trackhold.toml sfdr --corner tt

crossings: netlists
	crossings/run $(CROSSING_BENCHES)
