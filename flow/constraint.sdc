# gain_seq: the 20 MHz tester clock and the port budgets of the tester and of the test path
# (the architecture, sections Blocks and ports, and Sequence). Units: ns and pF (the sky130hd
# Liberty's). Budgets count from the clock's mean arrival at the registers: the clock at its
# port before the tree is built, a register nearest the mean after it (flow/post_cts.tcl reads
# this file again then). The same file serves the flow and its sign-off timing
# (benches/seq_flow.sh), one corner loaded at a time.
source /opt/signoff/sdc.tcl

# 20 MHz from the tester (50 ns). Uncertainty: the tester clock's jitter and edge placement,
# with margin (setup), and a small hold margin on top of the flow's own.
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads. Inputs come through a buffer of the chip (pad side for clk, rst_n and
# start; sa_comp's output stage for cmp): a sky130hd buf_4 stands for it.
# sel and cmp_clk stay on chip: a tap_mux select (its inverter and two transmission-gate
# gates) or sa_comp's clock input, with wiring: 20 fF. code and done go to the chip's test
# port across the die: 50 fF. test_en fans out to the whole test path (the detector's sinks,
# the comparator, the ladder's current, the tap mux), with wiring: 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n start cmp}]
set_load 0.02 [get_ports {sel[*] cmp_clk}]
set_load 0.05 [get_ports {code[*] done test_en}]

set outside [at_mean_arrival clk]

# start: launched by the tester from the clock it supplies, anywhere in the cycle except
# within 3 ns of a rising edge of clk (the analog benches raise it 25 ns after an edge; the
# testbench sweeps eight phases from 3.3 ns after an edge to 3.7 ns before one).
set_input_delay {*}$outside -max 47 [get_ports start]
set_input_delay {*}$outside -min 3  [get_ports start]

# cmp: sa_comp's SR latch. It changes only after a strobe: cmp_clk's rise (clock to output,
# under 2 ns) plus the comparator's decision (the testbench's model: 5 ns; sa_comp resolves
# in a few ns), 10 ns at most; it is read on the edge after the strobe. Earliest change after
# a clock edge: cmp_clk's own clock to output and the latch's regeneration, 0.5 ns or more.
set_input_delay {*}$outside -max 10  [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# rst_n: asynchronous to clk (the tester's). Its release is taken by the two-flip-flop reset
# synchroniser of gain_seq; its assertion reaches the outputs through the flip-flops' clear
# arcs, within 5 ns (checked by the gate-level testbench at both corners, benches/seq_flow.sh).
# Its input delay only gives the port a clock, as every input has; its paths are false.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# sel and cmp_clk: settled within 5 ns of the clock edge that changes them, so that sel
# stands at least 45 ns before the next strobe and the strobe keeps its full cycle
# (the design review, R7). No hold need: tap_mux and sa_comp take them as they come.
set_output_delay {*}$outside -max 45 [get_ports {sel[*] cmp_clk}]
set_output_delay {*}$outside -min 0  [get_ports {sel[*] cmp_clk}]

# test_en: the test path turns on with it and has SETTLE cycles (800 ns) before the first
# strobe, and turns off on the edge where done rises; settled within 5 ns of its edge, as sel.
set_output_delay {*}$outside -max 45 [get_ports test_en]
set_output_delay {*}$outside -min 0  [get_ports test_en]

# code and done: the tester compares them on clk's falling edge, 25 ns after the rising one,
# and needs them 5 ns before: valid 20 ns after the edge. Hold: they may not change before the
# rising edge that launches them.
set_output_delay {*}$outside -max 30 [get_ports {code[*] done}]
set_output_delay {*}$outside -min 0  [get_ports {code[*] done}]
