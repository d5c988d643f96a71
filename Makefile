# ------------------------------------------------------------------------------
# Makefile                          netlists, logic library, runs and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := $(CURDIR)/build
CONFIG   := signoff/vitreg.toml
CONFIGS  := signoff/vitreg_ref.toml signoff/vitreg.toml

LEAVES   := vitreg_startup vitreg_bias vitreg_refstage vitreg_erramp vitreg_pass vitreg_comp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
REFCORE  := vitreg_startup vitreg_bias vitreg_refstage
COSIM    := build/cosim/vitreg_cal_cosim.so

.PHONY: all netlists cosim model layout layout-picture setup calibrate test check crossings pending clean

all: netlists build/cells/vitreg_ref.spice $(COSIM) model layout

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
# Verilog-A model of the core
# ------------------------------------------------------------------------------

OSDI := build/model/vitreg.osdi

model: $(OSDI)

$(OSDI): model/vitreg.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Layout of the reference core
# ------------------------------------------------------------------------------

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := layout/vitreg_ref_bias.tcl layout/vitreg_ref_stage.tcl layout/vitreg_ref.tcl
PICTURE := doc/img/vitreg_ref_layout.png

layout: build/layout/vitreg_ref.mag

# Always rebuilt from the scripts (seconds), and the old cells go first, so a
# script that stops early never leaves a stale cell behind.
build/layout/vitreg_ref.mag: FORCE
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.pins build/layout/magic.log
	cd build/layout && for script in $(LAYOUTS); do \
	  $(MAGIC) ../../$$script </dev/null >> magic.log 2>&1 || exit 1; done
	@for cell in ref_bias ref_stage vitreg_ref; do \
	  test -f build/layout/$$cell.mag || { echo "no $$cell.mag, see build/layout/magic.log"; exit 1; }; done

# KLayout's Python draws the picture from a GDS that Magic writes.
layout-picture: layout
	cd build/layout && echo "load vitreg_ref; gds write vitreg_ref.gds; quit -noprompt" | $(MAGIC) >> magic.log 2>&1
	@mkdir -p doc/img
	$${PYTHON_EXE:-python3} layout/vitreg_ref_png.py build/layout/vitreg_ref.gds $(PICTURE) 900 420

FORCE:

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

# Tests, then every sign-off configuration whole and the list of open items.
# Both configurations run even when the first fails.
check: test all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Crossed corners outside the sign-off set, each block's shortest benches.
# Too long for CI; the rows as printed go into doc/crossings.txt, misses too.
CROSSINGS       := ss_hot ss_cold_high ff_hot_low ff_cold_low ss_low_rc ff_high_rc
CROSS_BENCHES   := biasstart untrimmed accuracy loop psrr

crossings: setup all
	rm -rf build/crossings && mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 \
	    || { echo "$$bench at $$corner failed, see build/crossings/$$bench-$$corner.log"; status=1; }; \
	done; done; \
	{ echo "Generated by make crossings from benches/crossings.toml; do not edit."; \
	  echo "Rows as signoff sim printed them, one bench at one crossed corner each."; \
	  echo; for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	    grep -h -e "^$$bench " -e "^row " build/crossings/$$bench-$$corner.log \
	      || echo "$$bench $$corner: no figures printed"; \
	  done; done; } > doc/crossings.txt; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
