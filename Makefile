# ------------------------------------------------------------------------------
# Makefile                          netlists, logic library and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := $(CURDIR)/build

LEAVES   := vitreg_startup vitreg_bias vitreg_refstage vitreg_erramp vitreg_pass vitreg_comp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

# ------------------------------------------------------------------------------
# xschem netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# Each run gets an in-memory undo buffer, because parallel xschem runs that
# share HOME otherwise exit 1 now and then with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem $(BUILD)/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
