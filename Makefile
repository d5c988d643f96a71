# ------------------------------------------------------------------------------
# Makefile                          netlists, logic library, runs and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := $(CURDIR)/build
CONFIG   := signoff/vitreg.toml

LEAVES   := vitreg_startup vitreg_bias vitreg_refstage vitreg_erramp vitreg_pass vitreg_comp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
REFCORE  := vitreg_startup vitreg_bias vitreg_refstage
COSIM    := build/cosim/vitreg_cal_cosim.so

.PHONY: all netlists cosim setup calibrate test check pending clean

all: netlists build/cells/vitreg_ref.spice $(COSIM)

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

# The reference core is one sign-off block made of three leaf schematics.
build/cells/vitreg_ref.spice: $(REFCORE:%=build/xschem/%.spice) spice/vitreg_ref.spice
	@mkdir -p $(@D)
	cat $^ > $@

# ------------------------------------------------------------------------------
# Calibration logic for d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names the library after the first .v file and must not find an
# inputs.h in its folder, so it runs in a clean build folder.
$(COSIM): rtl/vitreg_cal_cosim.v rtl/vitreg_cal.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(CURDIR)/rtl/vitreg_cal_cosim.v $(CURDIR)/rtl/vitreg_cal.sv
	test -f $@

# ------------------------------------------------------------------------------
# Runs and tests
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Whole-circuit calibration at the typical corner
calibrate: setup all
	signoff sim $(CONFIG) startup --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# Tests, then the whole sign-off run and the list of open items
check: test all
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
