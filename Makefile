# Libnac: netlists, sequencer, benches, tests.
#   make typ       every bench at the typical corner (signoff sim)
#   make test      CI's job: Python tests, the whole sign-off run, the pending list
#   make corners   the whole sign-off run: every corner and the mismatch samples
#   make selftest  the tester sequence at typical
#   make netlists  the xschem leaves as SPICE subcircuits in build/xschem
# Generated files (netlists, the sequencer's vvp, run folders) live in build/, never committed.
SHELL    := /bin/bash
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lna_match lna_cancel lna_bias pkdet tap_ladder tap_mux sa_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/libnac.toml
BENCHES  := ac sp power selftest seq_rtl
SEQ_VVP  := build/rtl/gain_seq.vvp

.PHONY: all typ corners selftest test netlists rtl deps pytest core model iip3-sweep clean
all: typ

netlists: $(NETLISTS)

# xschem netlists a leaf as a subcircuit that keeps the junction areas (ad, as, pd, ps);
# its ports come from the schematic's pins, in file order.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The sequencer for d_cosim (Icarus): the benches name it as $ROOT/build/rtl/gain_seq.vvp.
rtl: $(SEQ_VVP)
$(SEQ_VVP): rtl/gain_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# PyPI packages that measure/ and its tests import.
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check scipy 'scikit-rf>=2.3' pytest matplotlib

typ: netlists rtl
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b (tt)"; signoff sim $(CONFIG) $$b --corner tt --samples 0; done

selftest: netlists rtl
	signoff sim $(CONFIG) selftest --corner tt --samples 0

corners: netlists rtl
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q

test: deps netlists rtl pytest
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run $(CONFIG)

core model iip3-sweep:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
