# kabrbl build

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

BUILD := build
NETLIST := $(BUILD)/netlist
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_PORTS := CLK MEN WEN ADDR DIN A WLEN RWLEN WE D PRE_N SCLK

BLOCKS := $(basename $(notdir $(wildcard xschem/kabrbl_*.sch)))
GENERATED := xschem/kabrbl_rowdec.sch xschem/kabrbl_tile.sch benches/macro.sp benches/march.sp benches/leak.sp

.PHONY: all netlists stimuli generated clean test macro-tt
all: netlists

netlists: $(BLOCKS:%=$(NETLIST)/%.spice) $(NETLIST)/kabrbl_ctrl.spice stimuli

# Netlist in sequence: parallel xschem runs can cut a hierarchical netlist short
.NOTPARALLEL:

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch) xschem/xschemrc | $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# Synthesise the control logic and turn it into kit cells for ngspice
$(NETLIST)/kabrbl_ctrl.json: rtl/kabrbl_ctrl.sv rtl/synth.tcl | $(NETLIST)
	LIBERTY=$(LIBERTY) OUT=$(NETLIST)/kabrbl_ctrl TMPDIR=/tmp yosys -q -l $(NETLIST)/kabrbl_ctrl.yosys.log -c rtl/synth.tcl

$(NETLIST)/kabrbl_ctrl.spice: $(NETLIST)/kabrbl_ctrl.json kabrbl/netlist.py
	$(PYTHON) -m kabrbl.netlist $< $@ --top kabrbl_ctrl --ports $(CTRL_PORTS)

# Type out the regular sources again: decoder and tile schematics, bench decks
generated:
	$(PYTHON) xschem/gen_rowdec.py xschem/kabrbl_rowdec.sch
	$(PYTHON) xschem/gen_tile.py
	$(PYTHON) benches/gen_benches.py

# Write the input sequences of the macro benches
stimuli: $(BUILD)/stimulus/macro.sp $(BUILD)/stimulus/march.sp

$(BUILD)/stimulus/%.sp: kabrbl/stimulus.py kabrbl/pattern.py
	$(PYTHON) -m kabrbl.stimulus $* $@

$(NETLIST) $(HOME)/.xschem:
	mkdir -p $@

# Every Python test, then the whole sign-off
JOBS ?= $(shell nproc)
CONFIGS := signoff/kabrbl.toml signoff/kabrbl_array.toml
test: netlists
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# The whole macro at the typical corner: write and read back, access time, energy
macro-tt: netlists
	signoff sim signoff/kabrbl.toml macro --corner tt --out $(BUILD)/signoff/macro-tt

clean:
	rm -rf $(BUILD)
