* gain_seq in ngspice through d_cosim (XSPICE, Icarus Verilog), for the self-test benches.
* Needs the compiled sequencer: iverilog -g2012 -o build/rtl/gain_seq.vvp rtl/gain_seq.sv
* Analog nets in:  clk rst_n start cmp          (read at one threshold, vdd/2)
* Analog nets out: sel0..sel15 cmp_clk code0..code3 done test_en   (0 / vdd, 100 ps edges)
* test_en (high from the search's start edge E0 until done rises) drives net test_en, libnac's
* port of the same name, so a deck that includes this file puts no source on net test_en. A
* deck that holds the test path on for the whole run (benches/power.sp) drives libnac's port
* from a source on a net of its own and leaves net test_en to the sequencer alone: two
* voltage outputs on one net would be a singular matrix.
* The bench supplies .param vdd (signoff does). Power-on: d_cosim starts every input at 0 with
* no edge and its outputs at 0 until the Verilog drives them, so a reset held low from t = 0
* would not reach the asynchronous-reset flip-flops before the first clock edge, and all sel
* would be low at the operating point (vtap floating, set by gmin). Two pulses stand for the
* supply coming up: gs_por lifts the sequencer's rst_n for the first 10 ps, so a low rst_n then
* gives the flip-flops their reset edge at t = 10 ps; gs_hold holds sel0 high, the reset tap,
* through the operating point and the first 1 ns, until the reset state drives it. A bench with
* rst_n high at t = 0 gets no reset from them.
* One input vector and one output vector, in the module's port order (inputs clk rst_n start
* cmp; outputs sel[15:0] cmp_clk code[3:0] done test_en, each vector MSB first), as d_cosim
* maps them.

* One threshold per input: an edge then never passes through the unknown state, which Icarus
* would count as a second edge (0 -> x -> 1). 10 ps: the digital delay is the RTL's, none here.
.model gs_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* Outputs swing rail to rail; an unknown output would show at vdd/2.
.model gs_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=100p t_fall=100p
.model gs_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gain_seq.vvp"]

* XSPICE gates default to 1 ns: 1 ps here, they only merge the power-on pulse
.model gs_or d_or rise_delay=1p fall_delay=1p input_load=1e-15

vgs_por gs_por_a 0 PWL(0 {vdd} 10p {vdd} 11p 0)
vgs_hold gs_hold_a 0 PWL(0 {vdd} 1n {vdd} 1.001n 0)
ags_in [clk rst_n start cmp gs_por_a gs_hold_a] [gs_clk gs_rst_raw gs_start gs_cmp gs_por gs_hold] gs_adc
ags_rst [gs_rst_raw gs_por] gs_rst_n gs_or
ags_sel0 [gs_sel0_v gs_hold] gs_sel0 gs_or
ags_seq [gs_clk gs_rst_n gs_start gs_cmp]
+ [gs_sel15 gs_sel14 gs_sel13 gs_sel12 gs_sel11 gs_sel10 gs_sel9 gs_sel8
+  gs_sel7 gs_sel6 gs_sel5 gs_sel4 gs_sel3 gs_sel2 gs_sel1 gs_sel0_v
+  gs_cmp_clk gs_code3 gs_code2 gs_code1 gs_code0 gs_done gs_test_en] gs_vlog
ags_out
+ [gs_sel15 gs_sel14 gs_sel13 gs_sel12 gs_sel11 gs_sel10 gs_sel9 gs_sel8
+  gs_sel7 gs_sel6 gs_sel5 gs_sel4 gs_sel3 gs_sel2 gs_sel1 gs_sel0
+  gs_cmp_clk gs_code3 gs_code2 gs_code1 gs_code0 gs_done gs_test_en]
+ [sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+  cmp_clk code3 code2 code1 code0 done test_en] gs_dac
