# ============================================================================
# Makefile   diaphragm-readout build, benches and tests
# ============================================================================

PYTHON  ?= python3
# KLayout's Python (the kit's PCells run in it)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG  := signoff/readout.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT      := tt_1p20V_27C

.PHONY: all tables logic logic-sim layout convert crossings iq-sensitivity test clean

# ---- main job: one conversion run at typical, with its plot ----------------
all: logic convert

convert: logic layout
	$(SIGNOFF) sim $(CONFIG) convert --corner $(TT)
	$(PYTHON) tools/plot_frame.py build/signoff/readout.sim.convert/spec/convert/$(TT)/frame.dat doc/frame.png

# ---- sizing tables ---------------------------------------------------------
tables:
	$(PYTHON) tools/tables.py --out build/tables

# ---- sequencer -------------------------------------------------------------
logic: build/logic/seq.spice

build/logic/seq.spice: rtl/seq.sv tools/synth_seq.tcl tools/netlist_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c tools/synth_seq.tcl

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/seq_tb.vvp rtl/seq.sv tests/seq_tb.sv
	vvp -n build/logic/seq_tb.vvp

# ---- layout of the ring-amplifier core ----------------------------------------
# gdstk places the kit's PCells (made in KLayout's Python) and routes them
layout: build/gds/ra_core.gds

build/gds/ra_core.gds: ip/ra_core.spice layout/ra_core.py layout/placement.py layout/devices.py
	mkdir -p build/gds
	$(PYTHON) layout/ra_core.py --list build/gds/devices.json
	$(KLAYOUT_PYTHON) layout/devices.py build/gds/devices.json build/gds/devices.gds
	$(PYTHON) layout/ra_core.py build/gds/devices.gds $@

doc/ra_core_layout.png: build/gds/ra_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@ 600

# ---- one bench at the crossings of the ranges, outside CI -------------------
CROSSINGS := ss_1p32V_m20C,ff_1p08V_85C,ss_1p08V_m20C_bcs,ff_1p32V_85C_wcs,ss_1p08V_85C_wcs,ff_1p32V_m20C_bcs

crossings: logic
	$(SIGNOFF) sim benches/crossings.toml $(BENCH) --corner $(CROSSINGS) --samples 0 \
	  -j 2 --out build/signoff/crossings.$(BENCH)

# ---- side P's Iq against each device's mismatch, tt, schematic, outside CI --
iq-sensitivity:
	$(PYTHON) tools/iq_sens.py --out build/iq_sens

# ---- tests and sign-off ----------------------------------------------------
# signoff runs whole on every configuration; the target fails if any run
# fails. The configurations run side by side (the drawn core's takes minutes,
# the front end's most of the time), each into its own log, which is printed
# whole when its run ends; the pending list and the wall times follow.
test: tables logic layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-sim
	@mkdir -p build/test; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); rc=0; \
	    $(SIGNOFF) run $$config > build/test/$$name.log 2>&1 || rc=$$?; \
	    echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s" >> build/test/$$name.log; \
	    exit $$rc ) & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "==== signoff run signoff/$$name.toml"; cat build/test/$$name.log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
