# Libnac: netlists, benches, tests. `make typ` runs every bench at tt; `make test` is CI's.
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lna_match lna_cancel lna_bias pkdet tap_ladder tap_mux sa_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# xschem netlists a leaf as a subcircuit that keeps the junction areas (ad, as, pd, ps);
# its ports come from the schematic's pins, in file order.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
