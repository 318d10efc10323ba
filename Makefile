# kabrbl build

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

BUILD := build
NETLIST := $(BUILD)/netlist
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc

BLOCKS := $(basename $(notdir $(wildcard xschem/kabrbl_*.sch)))

.PHONY: all netlists clean
all: netlists

netlists: $(BLOCKS:%=$(NETLIST)/%.spice)

# Netlist in sequence: parallel xschem runs can cut a hierarchical netlist short
.NOTPARALLEL:

$(NETLIST)/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sch) xschem/xschemrc | $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# Regenerate the decoder slice from its script
xschem/kabrbl_rowdec.sch: xschem/gen_rowdec.py
	$(PYTHON) xschem/gen_rowdec.py $@

$(NETLIST) $(HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
