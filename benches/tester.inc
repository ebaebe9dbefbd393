* The production tester's side of the self-test, for the transient benches (power,
* selftest): gain_seq's clock, reset and start. gain_seq itself is benches/gain_seq_cosim.inc.
* 20 MHz clock with 1 ns edges (rising at 25 ns + k 50 ns); reset held low across
* the first rising edge; start at 100 ns.
* tshift delays the reset's release and start (and, in benches/selftest_tran.sp, the tone and
* the measures that follow the sequence) by a whole number of clock periods: 0 here, so the
* sequence is as above; 2 us in the selftest_wake bench (benches/selftest.sh --wake), where the
* IP starts in power-down and wakes before the tester starts.
.param tshift=0
Vclk clk 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst rst_n 0 PWL(0 0 {40n+tshift} 0 {41n+tshift} {vdd})
Vstart start 0 PWL(0 0 {100n+tshift} 0 {101n+tshift} {vdd})
