* A made-up libnac for tests/test_modes.py: libnac's ports, and currents and a gain that are
* known, so that benches/modes.sp (its sources, reference, pacer and control block, run by the
* test on this subcircuit) must give known figures through measure.modes.
* Times: the crossings at vdd/2 of benches/modes.sp's PWL edges (the test checks them):
* test_en falls at 200.05 ns, en falls at 1000.05 ns and rises at 6020.05 ns.
*   amplifier   11 mA from vdd while en is high (following en), 0.3 uA of leakage always
*   test path   through Vtp, the 0 V source from vdd into its supply as libnac will have it:
*               80 uA with en and test_en high, 2 uA with en high and test_en low, 0.05 uA
*               always besides
*   ibias       8 kohm to vss: 0.8 V on the bench's 100 uA, 1 V below vdd
*   rfin        50 ohm to vss, so v(rfin) is the source's available voltage
*   out         an ideal source: 0.9 V plus g times v(rfin), g = 10^(17.9/20) in test mode,
*               10^(18/20) in mission, 0.01 while off, and after en rises
*               10^(18/20) (1 - 0.9 exp(-(t - 6020.05 ns)/150 ns)): within 0.5 dB of 18 dB from
*               150 ns ln(0.9/(1 - 10^(-0.5/20))) = 416.7 ns after the rise
.subckt libnac rfin out ibias en test_en cmp_clk cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss
.param t_tf=200.05n t_ef=1000.05n t_er=6020.05n tau=150n
Rin rfin vss 50
Rib ibias vss 8k
Bamp vdd vss I = 11m*min(max(v(en)/v(vdd), 0), 1) + 0.3u
Vtp vdd vddt 0
Btp vddt vss I = 80u*min(max(v(en)/v(vdd), 0), 1)*min(max(v(test_en)/v(vdd), 0), 1)
+ + 2u*min(max(v(en)/v(vdd), 0), 1)*(1 - min(max(v(test_en)/v(vdd), 0), 1)) + 0.05u
Bout out vss V = 0.9 + v(rfin)*(time < t_tf ? pwr(10, 17.9/20) : time < t_ef ? pwr(10, 18/20)
+ : time < t_er ? 0.01 : pwr(10, 18/20)*(1 - 0.9*exp(-(time - t_er)/tau)))
Rcmp cmp vss 1meg
.ends libnac
