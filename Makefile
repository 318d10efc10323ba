# kabrbl build

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

BUILD := build
NETLIST := $(BUILD)/netlist

# Python packages live in a virtual environment under build/, because Debian's own python3
# refuses pip outside one. Recipes find it first on PATH once it exists, and so do the
# scripts that the sign-off runs.
VENV := $(BUILD)/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_PORTS := CLK MEN WEN ADDR DIN A WLEN RWLEN TSEL WE D PRE_N SCLK

BLOCKS := $(basename $(notdir $(wildcard xschem/kabrbl_*.sch)))

.PHONY: all netlists stimuli generated layout clean test macro-tt venv
all: netlists layout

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

# Draw the cell and the array in Magic
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/kabrbl_array.mag

$(BUILD)/layout/kabrbl_array.mag: layout/kabrbl_array.tcl
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/kabrbl_array.tcl </dev/null

# Type out the regular sources again: decoder, array and periphery schematics, bench decks
generated:
	$(PYTHON) xschem/gen_rowdec.py xschem
	$(PYTHON) xschem/gen_array.py
	$(PYTHON) benches/gen_benches.py

# Write the input sequences of the macro benches
stimuli: $(BUILD)/stimulus/macro.sp $(BUILD)/stimulus/macro_inverse.sp $(BUILD)/stimulus/march.sp

$(BUILD)/stimulus/%.sp: kabrbl/stimulus.py kabrbl/pattern.py $(NETLIST)/kabrbl_ctrl.spice
	$(PYTHON) -m kabrbl.stimulus $* $@ --netlist $(NETLIST)/kabrbl_ctrl.spice

$(NETLIST) $(HOME)/.xschem:
	mkdir -p $@

# Install NumPy, pytest and klayout into the virtual environment
venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$@ -m pip install --quiet --disable-pip-version-check numpy pytest klayout

# Every Python test, then the whole sign-off
JOBS ?= $(shell nproc)
CONFIGS := signoff/kabrbl.toml signoff/kabrbl_array.toml
test: venv netlists layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# The whole macro at the typical corner: write and read back, access time, energy
macro-tt: venv netlists layout
	signoff sim signoff/kabrbl.toml macro --corner tt --out $(BUILD)/signoff/macro-tt

# Run the RBL model over supply at ss_cold and at the other corners, and plot it against the cells per RBL
# Runs whose rows miss (ss_cold at 0.50 V) still give their curves, so the plot follows either way.
.PHONY: model-curves
model-curves: netlists layout
	status=0; \
	signoff sim signoff/kabrbl.toml model --corner ss_cold --at vdd=0.50,0.55,0.60,0.66 -j 4 \
		--out $(BUILD)/model_curves/supply || status=1; \
	signoff sim signoff/kabrbl.toml model --corner tt,ff_hot,sf_cold,fs_hot -j 4 \
		--out $(BUILD)/model_curves/corners || status=1; \
	$(PYTHON) doc/img/plot_model.py && exit $$status

# Input setup and hold times on transistors, outside CI
TIMING := crossings/kabrbl_timing.toml
.PHONY: timing plots

# Bisect the setup and hold of ADDR, MEN, WEN and DIN at ss_cold and ff_hot (doc/timing.rst)
timing: netlists layout
	status=0; \
	for bench in input_setup input_hold; do \
		signoff sim $(TIMING) $$bench --corner ss_cold,ff_hot -j 2 --out $(BUILD)/timing/$$bench || status=1; \
	done; \
	exit $$status

# Run the rbl and hold benches without mismatch and draw the datasheet's plots from them
plots: netlists layout
	signoff sim signoff/kabrbl.toml rbl --corner ss_cold,ff_hot --samples 0 -j 2 --out $(BUILD)/plots/rbl
	signoff sim signoff/kabrbl.toml hold --corner fs_hot --samples 0 --at temp=0,70 -j 2 --out $(BUILD)/plots/hold
	$(PYTHON) doc/img/plot_curves.py --rbl $(BUILD)/plots/rbl --hold $(BUILD)/plots/hold --out doc/img

# Run the control logic testbenches and the flow outside sign-off
.PHONY: logic flow
logic: $(NETLIST)/kabrbl_ctrl.json
	$(PYTHON) -m kabrbl.logic $(BUILD)/logic

flow:
	$(PYTHON) flow/run.py $(BUILD)/flow

clean:
	rm -rf $(BUILD)

# Crossings and second seed, outside CI
CROSSINGS := crossings/kabrbl_crossings.toml
CROSSING_CORNERS := ss_cold_high,ss_hot,ff_hot_low,ff_cold,ff_wcs,ss_bcs
CROSSING_JOBS ?= 3
SECOND_SEED := 2
.PHONY: crossings crossings-macro second-seed

# Run the shortest bench of each block at the crossings, and the rbl bench with mismatch
crossings: netlists layout
	status=0; \
	for bench in hold write rbl decoder; do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
			--out $(BUILD)/crossings/$$bench || status=1; \
	done; \
	signoff sim $(CROSSINGS) rbl --corner ff_hot_low -j $(CROSSING_JOBS) --out $(BUILD)/crossings/rbl_mismatch || status=1; \
	signoff sim $(CROSSINGS) rbl --corner ss_cold,sf_cold,ff_hot -j $(CROSSING_JOBS) --out $(BUILD)/crossings/rbl_ci || status=1; \
	exit $$status

# Run the checkerboard half of the macro bench, which holds the control logic, at the crossings
crossings-macro: netlists layout
	signoff sim $(CROSSINGS) macro --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out $(BUILD)/crossings/macro

# Draw the mismatch samples of the hold, write and read time rows again
second-seed: netlists layout
	status=0; \
	for bench in hold write rbl; do \
		signoff sim $(CROSSINGS) $$bench --seed $(SECOND_SEED) -j $(CROSSING_JOBS) \
			--out $(BUILD)/crossings/seed$(SECOND_SEED)_$$bench || status=1; \
	done; \
	exit $$status
