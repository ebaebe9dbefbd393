* power bench: Libnac's supply power at typical, amplifier and test path, with the
* sequencer clocking (the architecture, section Benches and rows). No tone: the 50-ohm
* port is quiet. The current from VDD includes the bench's 100 uA into ibias, which flows
* from VDD; it is averaged from 200 ns to 1.4 us, over the start, the trials (strobes at 975
* to 1275 ns, SETTLE = 16 cycles after E0 at 175 ns) and done (1325 ns).
* gain_seq itself is an ideal d_cosim model here: its own logic power is not in the figure.
* Figures: power_mw (row power), idd_ma (the same, in mA), idd_op_ma (at t = 0, the transient's operating point).
.include spice/lna.spice
.include spice/libnac.spice
.include benches/gain_seq_cosim.inc
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
* the test path on for the whole run: libnac's test_en from its own source on net ten_on. The
* sequencer's test_en (high only from E0 to done) drives net test_en (gain_seq_cosim.inc),
* which no device here reads: a source on test_en too would short the two outputs.
Vten ten_on 0 {vdd}
Ibias vdd ibias 100u
.include benches/tester.inc
Xdut rfin out ibias en ten_on cmp_clk cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
* the comparator's SR latch starts from a defined state
.ic v(cmp)=0
Rs 0 rfin 50
.control
set num_threads=1
save v(vdd) i(VDD) v(done)
* one analysis only: the d_cosim sequencer runs once per deck (no separate op)
tran 0.1n 1.4u 0 0.5n
meas tran iop find i(VDD) at=0
let idd_op_ma = -iop*1000
print idd_op_ma
let pvdd = -i(VDD)*v(vdd)
meas tran iavg avg i(VDD) from=200n to=1.4u
meas tran pavg avg pvdd from=200n to=1.4u
let idd_ma = -iavg*1000
let power_mw = pavg*1000
print idd_ma
print power_mw
.endc
.end
