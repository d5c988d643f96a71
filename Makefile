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
# OpenROAD flow of the calibration logic
# ------------------------------------------------------------------------------

.PHONY: flow

# Synthesis to routing and timing at both corners, in build/flow (minutes)
flow:
	bash flow/run_flow.sh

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

# ------------------------------------------------------------------------------
# Design alternatives and calibration spread
# ------------------------------------------------------------------------------

.PHONY: alternatives calspread

ALT_RUNS := pair_choice:tt pair_choice:ss_cold pair_choice:ff_hot \
            pair_choice:ss_low_rc pair_choice:ff_high_rc \
            headroom:tt headroom:ss_cold headroom:ff_hot

# Built device choices against the rejected ones, at the sign-off corners and
# the two crossings that flip the resistor corner, and the pair at 0 and 100 C.
# The figures as printed go into doc/alternatives.txt, failures too.
alternatives: setup all
	rm -rf build/alternatives && mkdir -p build/alternatives
	@status=0; for run in $(ALT_RUNS) pair_choice:tt:temp; do \
	  bench=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; at=""; \
	  case $$run in *:temp) at="--at temp=0,100";; esac; \
	  signoff sim benches/alternatives.toml $$bench --corner $$corner --samples 0 $$at \
	    --out build/alternatives/$$(echo $$run | tr : -) > build/alternatives/$$(echo $$run | tr : -).log 2>&1 \
	    || { echo "$$run failed, see build/alternatives/$$(echo $$run | tr : -).log"; status=1; }; \
	done; \
	{ echo "Generated by make alternatives from benches/alternatives.toml; do not edit."; \
	  echo "Figures and netlist kind as signoff sim printed them, one run each."; \
	  for run in $(ALT_RUNS) pair_choice:tt:temp; do \
	    log=build/alternatives/$$(echo $$run | tr : -).log; bench=$${run%%:*}; echo; \
	    grep -h -e "^$$bench " -e "^Not a sign-off" $$log | sed 's/; runs in .*//' \
	      || echo "$$run: no figures printed"; \
	  done; } > doc/alternatives.txt; exit $$status

SPREAD_CORNERS := tt ss_cold ff_hot

# Calibration of the model over sampled thresholds and temperatures, one
# command bench run per corner. Too long for CI; the record and its histogram
# are doc/calspread.txt and doc/img/calspread.png, misses and failures too.
calspread: setup all
	rm -rf build/calspread && mkdir -p build/calspread
	@status=0; for corner in $(SPREAD_CORNERS); do \
	  signoff sim benches/calspread.toml calspread --corner $$corner --samples 0 \
	    --out build/calspread/$$corner > build/calspread/$$corner.log 2>&1 \
	    || { echo "calspread at $$corner failed, see build/calspread/$$corner.log"; status=1; }; \
	  grep -q "^calspread $$corner: spread_count=" build/calspread/$$corner.log \
	    || { echo "calspread at $$corner printed no figures"; status=1; }; \
	done; \
	$(PYTHON) benches/calspread_record.py record doc/calspread.txt \
	  $$(ls build/calspread/*/spec/calspread/*/calspread.json) --expect $(SPREAD_CORNERS) || status=1; \
	$(PYTHON) benches/calspread_record.py plot doc/calspread.txt doc/img/calspread.png || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
