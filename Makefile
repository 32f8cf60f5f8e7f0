CELLS := dbb_switch hold_caps lift_driver edge_driver mux bias out_clamp
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/core.spice build/netlists/wake_ctrl.spice
CORE_CELLS := edge_driver dbb_switch hold_caps lift_driver
PYTHON ?= python3
# the model and logic tests each compile with Verilator, so they run side by side
TEST_JOBS ?= 8
CROSSING_BENCHES ?= sfdr switch ron mux edge_driver

.PHONY: all netlists logic test signoff sfdr crossings sweeps clean layout layout-png layout-check datasheet
all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

logic: build/netlists/wake_ctrl.spice

# core with its leaf cells in one file, the schematic that its layout is matched against
build/netlists/core.spice: spice/core.spice $(CORE_CELLS:%=build/netlists/%.spice)
	@mkdir -p $(@D)
	( cat spice/core.spice; for cell in $(CORE_CELLS); do echo; \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlists/$$cell.spice; done ) > $@

test:
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

signoff: netlists layout
	signoff run signoff/trackhold.toml

clean:
	rm -rf build

build/logic/wake_ctrl.json: rtl/wake_ctrl.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl -- build/logic/wake_ctrl

build/netlists/wake_ctrl.spice: build/logic/wake_ctrl.json rtl/netlist_spice.py
	@mkdir -p $(@D)
	$(PYTHON) rtl/netlist_spice.py $< $@

sfdr: netlists layout
	signoff sim signoff/trackhold.toml sfdr --corner tt

crossings: netlists layout
	crossings/run $(CROSSING_BENCHES)

sweeps: netlists layout
	sweeps/run

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core_extracted.spice

# Magic's extraction of core without each well's fixed capacitance to its deep n-well, which the top level's
# well_junctions carry as the kit's junction in every simulation of the drawn core
build/layout/core_extracted.spice: build/layout/core.gds build/netlists/core.spice layout/well_caps.py
	signoff extract layout/draw.toml core
	$(PYTHON) layout/well_caps.py build/extracted/core.spice build/netlists/core.spice $@

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/core.tcl > build/layout/magic.log 2>&1
	@cat build/layout/core.drc

# core under another name for the match of the drawn cells, which lists its leaf cells beside it
build/netlists/core_drawn.spice: spice/core.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt core /.subckt core_drawn /' -e 's/^\.ends core$$/.ends core_drawn/' $< > $@

layout-check: layout netlists build/netlists/core_drawn.spice
	signoff extract layout/draw.toml hold_caps dbb_switch lift_driver edge_driver core_drawn

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/core.gds doc/core_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# generated tables of doc/datasheet.md and README.md, and the datasheet's curves, from the last signoff run, the Model sweeps record and the crossings record; RUN names that signoff run
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet RUN="the run that made build/signoff/trackhold"' >&2; exit 2; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || { echo 'make datasheet needs matplotlib' >&2; exit 2; }
	$(PYTHON) doc/datasheet.py build/signoff/trackhold --run-name "$(RUN)"
