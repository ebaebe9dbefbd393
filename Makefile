# Libnac: netlists, sequencer, benches, tests.
#   make typ       every bench at the typical corner (signoff sim)
#   make test      CI's job: Python tests, the whole sign-off run, the pending list
#   make corners   the whole sign-off run: every corner and the mismatch samples
#   make selftest  the tester sequence at typical
#   make netlists  the xschem leaves as SPICE subcircuits in build/xschem
#   make gds       the drawn cells (layout/*.tcl, Magic) as build/gds/*.gds
#   make core      the drawn core: gds, signoff run signoff/core.toml (DRC, LVS, extraction,
#                  the stages' row), then the ac bench on the extraction at every corner
#   make flow      the sequencer through the OpenROAD flow (flow/config.mk) into build/flow
#   make flow-power  the routed sequencer's power at 20 MHz, typical Liberty (after make flow)
#   make flow-clean  removes build/flow
# Generated files (netlists, GDS, the sequencer's vvp, run folders) live in build/, never
# committed.
SHELL    := /bin/bash
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lna_match lna_cancel lna_bias pkdet tap_ladder tap_mux sa_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := lna_match lna_cancel
GDS      := $(DRAWN:%=build/gds/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS  := tt ss_hot ss_cold ff_cold ff_hot
CONFIG   := signoff/libnac.toml
CORE     := signoff/core.toml
BENCHES  := ac sp power selftest seq_rtl
SEQ_VVP  := build/rtl/gain_seq.vvp

.PHONY: all typ corners selftest test netlists gds rtl deps pytest core model iip3-sweep clean \
        flow flow-power flow-clean
all: typ

netlists: $(NETLISTS)

# xschem netlists a leaf as a subcircuit that keeps the junction areas (ad, as, pd, ps);
# its ports come from the schematic's pins, in file order.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# A drawn cell: its Magic script places the kit's generators and wires them; the script
# writes the GDS named as its last argument.
gds: $(GDS)
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $@ > build/gds/$*.magic.log 2>&1 \
	  || { cat build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS for $<"; cat build/gds/$*.magic.log; exit 1; }

# The sequencer for d_cosim (Icarus): the benches name it as $ROOT/build/rtl/gain_seq.vvp.
rtl: $(SEQ_VVP)
$(SEQ_VVP): rtl/gain_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The sequencer placed and routed: the OpenROAD flow scripts ($(FLOW_HOME), sky130hd) on
# flow/config.mk, run from build/flow so that nothing is written beside the flow scripts.
# Results: build/flow/results/sky130hd/gain_seq/base (1_2_yosys.v, 6_final.odb, .v, .spef,
# .gds), logs and reports beside them. FLOW_CORES: at most 2 (the machine is shared).
FLOW_HOME  ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_WORK  := $(CURDIR)/build/flow
flow:
	@mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
	  NUM_CORES=$(FLOW_CORES) PDK_ROOT=$(PDK_ROOT)

# Power at 20 MHz from the routed design (flow/power.tcl), typical Liberty, three activity
# assumptions: the gate-level testbench's own activity (its VCD, the netlist annotated with
# the typical SDF), OpenSTA's default (inputs 0.1 transitions a cycle), and idle (clock only).
FLOW_RES  := $(FLOW_WORK)/results/sky130hd/gain_seq/base
POWER_DIR := $(CURDIR)/build/flow-power
TT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_V    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
flow-power:
	@test -s $(FLOW_RES)/6_final.odb || { echo "no routed design: make flow first"; exit 1; }
	@mkdir -p $(POWER_DIR)
	GS_LIB=$(TT_LIB) GS_ODB=$(FLOW_RES)/6_final.odb GS_SPEF=$(FLOW_RES)/6_final.spef \
	  GS_SDC=flow/constraint.sdc GS_SDF=$(POWER_DIR)/typ.sdf GS_REPORT=$(POWER_DIR)/typ_paths.rpt \
	  openroad -no_init -threads 1 -exit flow/sta.tcl > $(POWER_DIR)/typ_sta.log 2>&1
	iverilog -g2012 -gspecify -ginterconnect -DGATE_NETLIST -DSDF_FILE='"$(POWER_DIR)/typ.sdf"' \
	  -DVCD_FILE='"$(POWER_DIR)/gain_seq_tb.vcd"' -s gain_seq_tb -o $(POWER_DIR)/gain_seq_tb.vvp \
	  $(CELL_V)/primitives.v $(CELL_V)/sky130_fd_sc_hd.v $(FLOW_RES)/6_final.v rtl/gain_seq_tb.sv \
	  > $(POWER_DIR)/compile.log 2>&1
	vvp -n $(POWER_DIR)/gain_seq_tb.vvp > $(POWER_DIR)/gate_typ.log 2>&1
	@grep '^failures = 0$$' $(POWER_DIR)/gate_typ.log > /dev/null || \
	  { echo "the gate-level run at typical failed: $(POWER_DIR)/gate_typ.log"; exit 1; }
	@set -e; for a in vcd input01 idle; do \
	  GS_LIB=$(TT_LIB) GS_ODB=$(FLOW_RES)/6_final.odb GS_SPEF=$(FLOW_RES)/6_final.spef \
	    GS_SDC=flow/constraint.sdc GS_ACTIVITY=$$a GS_VCD=$(POWER_DIR)/gain_seq_tb.vcd \
	    GS_SCOPE=gain_seq_tb/dut openroad -no_init -threads 1 -exit flow/power.tcl \
	    > $(POWER_DIR)/power_$$a.log 2>&1 || { cat $(POWER_DIR)/power_$$a.log; exit 1; }; \
	  printf '%-8s ' $$a; grep -E '^Total ' $(POWER_DIR)/power_$$a.log; done

flow-clean:
	rm -rf $(FLOW_WORK)

# PyPI packages that measure/ and its tests import.
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check scipy 'scikit-rf>=2.3' pytest matplotlib

typ: netlists gds rtl
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b (tt)"; signoff sim $(CONFIG) $$b --corner tt --samples 0; done

selftest: netlists gds rtl
	signoff sim $(CONFIG) selftest --corner tt --samples 0

corners: netlists gds rtl
	signoff run $(CONFIG)

# The drawn core; then gain, S11 and NF of the whole amplifier on the extraction, every corner.
core: netlists gds rtl
	signoff run $(CORE)
	@set -e; for c in $(CORNERS); do \
	  signoff sim $(CONFIG) ac --corner $$c --samples 0 --out build/core_ac/$$c > build/core_ac_$$c.log 2>&1 || \
	    { cat build/core_ac_$$c.log; exit 1; }; \
	  grep -m1 '^ac ' build/core_ac_$$c.log | tr ',' '\n' | \
	    awk -v c=$$c '/gain_min_db|s11_max_db|nf_max_db/ {gsub(/ /,""); printf "%s %s\n", c, $$0}'; \
	done

pytest: netlists gds
	$(PYTHON) -m pytest -q

test: deps netlists gds rtl pytest
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run $(CORE)
	signoff run $(CONFIG)

model iip3-sweep:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
