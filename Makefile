# Libnac: netlists, sequencer, benches, tests.
#   make typ       every bench at the typical corner (signoff sim)
#   make test      CI's job: Python tests, the whole sign-off run, the pending list
#   make corners   the whole sign-off run: every corner and the mismatch samples
#   make selftest  the tester sequence at typical
#   make selftest-probe  the same through the production probe's 250 fF pad, five corners
#   make selftest-sweep  the self-test's error against gain through matched pads of 0-12 dB at
#                  tt, plotted into docs/selftest_sweep.png (design review R9)
#   make selftest-settling  how vpk - vrep settles once the tone starts, five corners (R11)
#   make netlists  the xschem leaves as SPICE subcircuits in build/xschem
#   make gds       the drawn cells (layout/*.tcl, Magic) as build/gds/*.gds
#   make model     the amplifier's Verilog-A model fitted at typical (build/model/)
#   make iip3-sweep the long two-tone sweep on the model, plotted into docs/iip3_sweep.png
#   make core      the drawn core: gds, signoff run signoff/core.toml (DRC, LVS, extraction,
#                  the stages' row), then the ac bench on the extraction at every corner
#   make input-allowance  the ac_pkg bench swept over the bond wire and the capacitance at
#                  the die's pad, every corner, into build/input_allowance (table.md) and
#                  docs/input_allowance.png (design review R14)
#   make touchstone  the sp and sp_noise benches at every corner, on the extraction of
#                  lna_match and lna_cancel, as Touchstone files (S and noise parameters)
#                  build/touchstone/libnac_<corner>.s2p, each checked against the ac bench's NF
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
CORNERS  := tt ss_cold ff_cold ff_hot ff_hot_rh
CONFIG   := signoff/libnac.toml
CORE     := signoff/core.toml
BENCHES  := ac ac_pkg sp power selftest model iip3_tran seq_rtl seq_flow symbol \
            modes ac_modes selftest_wake
SEQ_VVP  := build/rtl/gain_seq.vvp

.PHONY: all typ corners selftest selftest-probe selftest-sweep selftest-settling test netlists gds rtl deps pytest core touchstone model iip3-sweep \
        input-allowance \
        clean flow flow-power flow-clean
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

# PyPI packages that measure/ and its tests import, installed once: every target that runs a
# bench, a post script or a test depends on the stamp, so either README command works first on
# a fresh machine. `make deps` installs again whatever the stamp says (CI calls it).
PYPI       := scipy 'scikit-rf>=2.3' pytest matplotlib
DEPS_STAMP := build/.pypi-installed
deps:
	@rm -f $(DEPS_STAMP)
	@$(MAKE) --no-print-directory $(DEPS_STAMP)
$(DEPS_STAMP): Makefile
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PYPI)
	@touch $@

# One signoff sim call for every bench: it runs them side by side.
typ: $(DEPS_STAMP) netlists gds rtl
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0

selftest: $(DEPS_STAMP) netlists gds rtl
	signoff sim $(CONFIG) selftest --corner tt --samples 0

corners: $(DEPS_STAMP) netlists gds rtl
	signoff run $(CONFIG)

# The drawn core; then gain, S11 and NF of the whole amplifier on the extraction, every corner.
core: $(DEPS_STAMP) netlists gds rtl
	signoff run $(CORE)
	@set -e; for c in $(CORNERS); do \
	  signoff sim $(CONFIG) ac --corner $$c --samples 0 --out build/core_ac/$$c > build/core_ac_$$c.log 2>&1 || \
	    { cat build/core_ac_$$c.log; exit 1; }; \
	  grep -m1 '^ac ' build/core_ac_$$c.log | tr ',' '\n' | \
	    awk -v c=$$c '/gain_min_db|s11_max_db|nf_max_db/ {gsub(/ /,""); printf "%s %s\n", c, $$0}'; \
	done

# S-parameters and noise parameters of the amplifier for the datasheet, every corner: the sp,
# sp_noise and ac benches in one signoff sim, at most TS_JOBS runs at once, on a scratch
# configuration in build/touchstone that includes signoff/libnac.toml and adds the sp_noise
# bench (benches/sp_noise.sp, no row; nothing of it gates sign-off). Then each corner's file,
# S over 10 MHz-10 GHz and the noise parameters over 0.4-2.4 GHz, written and read back by
# scikit-rf (measure.touchstone write), and its run check: NF at 50 ohm from the file against
# the ac bench's NF at 0.4, 1 and 2.4 GHz within 0.1 dB, NFmin at most that NF
# (measure.touchstone check). The target fails when any check fails, after printing all.
# Figures: build/touchstone/check.txt; the runs and their log in build/touchstone/run*.
TS      := build/touchstone
TS_JOBS ?= 2
comma   := ,
empty   :=
space   := $(empty) $(empty)
touchstone: $(DEPS_STAMP) netlists gds
	@mkdir -p $(TS)
	@rm -f $(TS)/libnac_*.s2p $(TS)/check.txt
	@printf '%s\n' '# Written by make touchstone: signoff/libnac.toml and the sp_noise bench.' \
	  'include = "signoff/libnac.toml"' '[[bench]]' 'name = "sp_noise"' \
	  'deck = "benches/sp_noise.sp"' 'post = "python3 -m measure.noiseparams"' > $(TS)/touchstone.toml
	signoff sim $(TS)/touchstone.toml sp sp_noise ac \
	  --corner $(subst $(space),$(comma),$(strip $(CORNERS))) --samples 0 -j $(TS_JOBS) \
	  --out $(TS)/run > $(TS)/run.log 2>&1 || { cat $(TS)/run.log; exit 1; }
	@set -e; for c in $(CORNERS); do \
	  $(PYTHON) -m measure.touchstone write $(TS)/run/spec/sp/$$c $(TS)/run/spec/sp_noise/$$c \
	    $(TS)/libnac_$$c.s2p; done
	@fail=0; for c in $(CORNERS); do \
	  $(PYTHON) -m measure.touchstone check $(TS)/libnac_$$c.s2p $(TS)/run/spec/ac/$$c \
	    >> $(TS)/check.txt || fail=1; done; cat $(TS)/check.txt; \
	  if [ $$fail != 0 ]; then echo "make touchstone: a file fails its check against the ac bench"; exit 1; fi

# The input's allowance (design review R14): the ac_pkg bench (a bond wire from the port on
# rfin to a pad with its capacitance) at 0, 0.5, 1 and 1.5 nH and 0-450 fF in 25 fF steps,
# every corner, one signoff sim a corner with at most JOBS runs at once (at most 4).
JOBS ?= 3
input-allowance: $(DEPS_STAMP) netlists gds
	$(PYTHON) docs/input_allowance.py --jobs $(JOBS)

pytest: $(DEPS_STAMP) netlists gds
	$(PYTHON) -m pytest -q

test: $(DEPS_STAMP) netlists gds rtl pytest
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run $(CORE)
	signoff run $(CONFIG)

# The self-test as the production tester meets the bare die: its probe on rfin's pad, whose
# pad and ESD pair load rfin with 250 fF (benches/probe_pad.inc, the input network that
# benches/selftest.sh takes in place of its source resistor), at the five corners, no
# mismatch. A scratch configuration in build/selftest_probe includes signoff/libnac.toml
# and adds the bench; nothing of it gates sign-off. Figures: build/selftest_probe/CORNER.log.
PROBE := build/selftest_probe
selftest-probe: $(DEPS_STAMP) netlists gds rtl
	@mkdir -p $(PROBE)
	@printf '%s\n' '# Written by make selftest-probe: signoff/libnac.toml and the probe run.' \
	  'include = "signoff/libnac.toml"' '[[bench]]' 'name = "selftest_probe"' \
	  'command = "bash benches/selftest.sh benches/probe_pad.inc"' \
	  'cell = ["lna_match", "lna_cancel", "lna_bias", "pkdet", "tap_ladder", "tap_mux", "sa_comp"]' \
	  'minutes = 10' > $(PROBE)/probe.toml
	@for c in $(CORNERS); do \
	  signoff sim $(PROBE)/probe.toml selftest_probe --corner $$c --samples 0 --out $(PROBE)/$$c \
	    > $(PROBE)/$$c.log 2>&1 & done; wait
	@for c in $(CORNERS); do grep -m1 '^selftest_probe ' $(PROBE)/$$c.log || \
	  { echo "selftest-probe: no figures at $$c, see $(PROBE)/$$c.log"; exit 1; }; done

# The self-test's error against the gain it reads (design review R9): the selftest bench at tt,
# no mismatch, behind matched T pads of PADS dB (docs/plot_selftest_sweep.py writes the pads and
# a scratch configuration in build/selftest_sweep; one signoff sim, at most SWEEP_JOBS runs at
# once), plotted into docs/selftest_sweep.png. SWEEP_SPEC, sign-off runs' spec folders (e.g.
# build/signoff/libnac/spec), add the panel of their mismatch samples of selftest_pad and selftest.
PADS       ?= 0:12:1
SWEEP_JOBS ?= 3
SWEEP_SPEC ?=
selftest-sweep: $(DEPS_STAMP) netlists gds rtl
	$(PYTHON) docs/plot_selftest_sweep.py --pads $(PADS) --jobs $(SWEEP_JOBS) \
	  $(foreach s,$(SWEEP_SPEC),--spec $(s))
# How vpk - vrep settles once the tone starts (design review R11): benches/selftest_settle.sp
# at the five corners, no mismatch, at most JOBS runs at once. A scratch configuration in
# build/selftest_settling includes signoff/libnac.toml and adds the bench; nothing of it gates
# sign-off. Figures: build/selftest_settling/CORNER.log and its run folder.
SETTLE := build/selftest_settling
selftest-settling: $(DEPS_STAMP) netlists gds
	@mkdir -p $(SETTLE)
	@printf '%s\n' '# Written by make selftest-settling: signoff/libnac.toml and the settling run.' \
	  'include = "signoff/libnac.toml"' '[[bench]]' 'name = "selftest_settle"' \
	  'deck = "benches/selftest_settle.sp"' > $(SETTLE)/settle.toml
	@printf '%s\n' $(CORNERS) | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim $(SETTLE)/settle.toml selftest_settle --corner {} --samples 0 \
	     --out $(SETTLE)/{} > $(SETTLE)/{}.log 2>&1'
	@for c in $(CORNERS); do grep -qs '^settle_20uv_ns = ' $(SETTLE)/$$c/spec/selftest_settle/$$c/run.log || \
	  { echo "selftest-settling: no figures at $$c, see $(SETTLE)/$$c.log"; exit 1; }; done
	@for c in $(CORNERS); do grep -hE '^(dv_mv|err_uv|g_mv|vrep_mv|out_mv|settle)_[a-z0-9_]* = ' \
	  $(SETTLE)/$$c/spec/selftest_settle/$$c/run.log | sed "s/^/$$c /"; done > $(SETTLE)/figures.txt
	@echo "selftest-settling: $(SETTLE)/figures.txt"

# The amplifier's model at typical: the model bench (transistor runs, fit, model runs) at tt;
# leaves the compiled model, the fitted card and the fit's figures in build/model/.
MODEL_RUN := build/model/run/spec/model/tt
model: $(DEPS_STAMP) netlists gds build/model/libnac_lna.osdi
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model/run
	cp $(MODEL_RUN)/libnac_lna.mod build/model/libnac_lna_tt.mod
	cp $(MODEL_RUN)/fit.txt build/model/fit_tt.txt
	@echo "build/model: libnac_lna.osdi, libnac_lna_tt.mod (card at tt), fit_tt.txt"
build/model/libnac_lna.osdi: model/libnac_lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# The long two-tone sweep on the model at typical (benches/iip3_sweep.sp), into build/iip3_sweep/,
# plotted by docs/plot_sweep.py into docs/iip3_sweep.png.
SWEEP_AMPS = $(shell $(PYTHON) -c "import math; print(' '.join('%.6g' % math.sqrt(400e-3 * 10 ** (p / 10)) for p in range(-45, -4)))")
SWEEP_BAND = $(shell $(PYTHON) -c "print(' '.join('%.4g' % (0.4e9 + 0.1e9 * k) for k in range(21)))")
A27        = $(shell $(PYTHON) -c "import math; print('%.6g' % math.sqrt(400e-3 * 10 ** (-27 / 10)))")
iip3-sweep: model
	@rm -rf build/iip3_sweep && mkdir -p build/iip3_sweep
	sed -e 's|@OSDI@|$(CURDIR)/build/model/libnac_lna.osdi|' -e 's|@CARD@|$(CURDIR)/build/model/libnac_lna_tt.mod|' \
	    -e 's|@VDD@|1.8|' -e 's|@SWEEP@|$(SWEEP_AMPS)|' -e 's|@BAND@|$(SWEEP_BAND)|' -e 's|@A27@|$(A27)|' \
	    benches/iip3_sweep.sp > build/iip3_sweep/iip3_sweep.sp
	cd build/iip3_sweep && ngspice -b iip3_sweep.sp > iip3_sweep.log 2>&1 || { tail -20 iip3_sweep.log; exit 1; }
	@! grep -iE '^(error|fatal)|error:|simulation\(s\) aborted|source stepping failed' build/iip3_sweep/iip3_sweep.log
	$(PYTHON) -m measure.lna_model sweep build/iip3_sweep
	$(PYTHON) docs/plot_sweep.py build/iip3_sweep build/model/fit_tt.txt

clean:
	rm -rf build
