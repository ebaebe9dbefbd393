* libnac: the whole Libnac IP, the amplifier with its gain self-test path.
* Hand-written level above spice/lna.spice and the xschem leaves pkdet, tap_ladder,
* tap_mux and sa_comp. The sequencer gain_seq (SystemVerilog) lives outside, in the
* benches (d_cosim), and drives cmp_clk and sel0..sel15 from the tester's 20 MHz clock.
*
* Ports: rfin out ibias en test_en cmp_clk cmp sel0 ... sel15 vdd vss
*   rfin     50-ohm input (AC-coupled inside lna_match)
*   out      output to the mixer (300 fF in the benches), DC about 0.6-1.1 V over corners
*   ibias    100 uA from VDD into the pin (bench current)
*   en       1 (vdd): on; 0: off, every current of the IP stops (power-down); lna_bias
*            isolates ibias (the pin draws nothing) and holds the biases at vss
*   test_en  1: the test path on (gain_seq's test_en, high from a search's start to done);
*            0: mission mode, the test path asleep. lna_bias makes ten = en and test_en,
*            and tenb, for the test-path cells' switches
*   cmp_clk  comparator strobe from gain_seq (evaluates on its rising edge)
*   cmp      comparator decision, 1 when the detector is above the selected tap
*   sel0..15 one-hot tap select from gain_seq (tap k reads a gain of 6 + k dB)
.subckt libnac rfin out ibias en test_en cmp_clk cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss
* Vtp: the test path's supply (pkdet, tap_ladder, tap_mux, sa_comp and lna_bias's test-path
* mirror) through a 0 V source, so a bench reads its current as i(v.xdut.vtp).
Vtp vdd vddt 0
xlna rfin out ibias vdd vss vbd vbt en test_en vddt ten tenb lna
xdet out vpk vrep vbd vbt vddt vss tenb pkdet
xladder vrep vbt t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vddt vss ten tenb tap_ladder
xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vtap vddt vss tenb tap_mux
xcmp vpk vtap cmp_clk cmp vddt vss tenb sa_comp
.ends libnac
