* selftest bench, small-signal part: the 1 GHz gain of the same netlist, at the same
* corner and mismatch sample as benches/selftest_tran.sp (run by benches/selftest.sh).
* The port and load are the transient's: 50 ohm, 300 fF; no strobe, no tap selected.
* Written to selftest.txt: gain_1g_db, from the source's available voltage to out, in mission
* mode (test_en low: the gain the integrator gets; the self-test reads it in test mode, and the
* ac_modes bench bounds the difference); ref_ac_mv, lna_bias's reference node a at the
* operating point, which must equal the transient's ref_mv (the two ngspice processes drew the
* same mismatch); zero_ac_mv = vpk - vrep at a second operating point in test mode, no tone:
* the detector pair's zero (DR3).
.include spice/lna.spice
.include spice/libnac.spice
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
Ibias vdd ibias 100u
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Xdut rfin out ibias en test_en clk0 cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
.include benches/test_path_idle.inc
.control
set num_threads=1
op
let ref_ac_mv = v(xdut.xlna.xbias.a)*1000
print ref_ac_mv
print ref_ac_mv >> selftest.txt
let vv = v(vdd)
alter vten dc = $&vv
op
let zero_ac_mv = (v(xdut.vpk) - v(xdut.vrep))*1000
print zero_ac_mv
print zero_ac_mv >> selftest.txt
alter vten dc = 0
op
ac lin 1 1g 1g
let gain_1g_db = db(v(out)/0.5)
print gain_1g_db
print gain_1g_db >> selftest.txt
.endc
.end
