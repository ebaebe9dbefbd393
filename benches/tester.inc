* The production tester's side of the self-test, for the transient benches (power,
* selftest): gain_seq's clock, reset and start. gain_seq itself is benches/gain_seq_cosim.inc.
* 20 MHz clock with 1 ns edges (rising at 25 ns + k 50 ns); reset held low across
* the first rising edge; start at 100 ns
Vclk clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst rst_n 0 PWL(0 0 40n 0 41n {vdd})
Vstart start 0 PWL(0 0 100n 0 101n {vdd})
