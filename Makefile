# ============================================================================
# Makefile   diaphragm-readout build, benches and tests
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/readout.toml
TT      := tt_1p20V_27C

.PHONY: all tables logic logic-sim convert test clean

# ---- main job: one conversion run at typical, with its plot ----------------
all: logic convert

convert: logic
	$(SIGNOFF) sim $(CONFIG) convert --corner $(TT)
	$(PYTHON) tools/plot_frame.py build/signoff/readout.sim.convert/spec/convert/$(TT)/frame.dat docs/frame.png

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

# ---- tests and sign-off ----------------------------------------------------
# signoff's own status is the target's; the pending list and the wall time
# are printed after its verdict.
test: tables logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-sim
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
