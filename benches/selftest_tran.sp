* selftest bench, transient part: the tester sequence (the architecture, sections Benches
* and rows and Sequence), run by benches/selftest.sh with the run's header and netlist.
* A 50-ohm port carries a -27 dBm 1 GHz tone (28.28 mV peak EMF, 14.14 mV available) with a
* 20 ns ramp from t = 0; gain_seq runs through d_cosim on the 20 MHz clock (benches/tester.inc:
* start at 100 ns; E0 at 175 ns, where test_en wakes the test path; SETTLE = 16 cycles later
* the strobes, from the clock edges at 975, 1075, 1175 and 1275 ns, cmp_clk crossing vdd/2 at
* 976.56 ns and so on; done at 1326.56 ns); the code is read 1 ns after done rises and the
* run ends at 1340 ns. Its Icarus simulation runs once per ngspice process, so this deck
* holds one analysis; the 1 GHz .ac of the same run is benches/selftest_ac.sp.
* Step (design review R11; docs/review.md): tmax 50 ps, 20 points a tone cycle. The time goes
* into the devices' evaluation at each time point (d_cosim's share was too small to see), and
* tmax sets the points: over 1 us at tt 20 ps gave 50,340 points and 50 ps 20,422, 2.4 times
* fewer and 2.4 times less CPU time; against 20 ps, this deck moved the figures at the five
* corners by at most 0.009 mV (kick_mv) and 0.042 dB (gain_read_db, ff_hot_rh) on the detector
* before design review R9's change, and by at most 0.025 mV (kick_mv) and 0.017 dB
* (gain_read_db) on the W40 detector; the code not at all. 100 ps moved vpk - vrep by 0.23 mV at tt (0.034 dB there, ten times that on the
* bottom taps) and i3_mod by 0.006.
* The tone stays on from t = 0; the test path sleeps until E0 and then has 800 ns before the
* first strobe (its turn-on, 0.6-0.8 us at the corners, and the detector's settling under the
* tone). A time point without the tone costs 0.7 of one with it (fewer Newton iterations), so
* a later tone would buy little.
* Written to selftest.txt for measure.selftest: code (and ref_mv, to check that both parts
* drew the same mismatch); for the unquantised reading (design review R10), vpk_dec, vrep_dec
* and tap0 .. tap15 (the ladder's t0 .. t15), in volts at the last decision, the fourth rising
* edge of cmp_clk, from which measure.selftest interpolates gain_read_db.
* Printed: done (1 when the sequence ended); ref_mv, lna_bias's reference node a (MNR's gate)
* 1 ns after done rises, which benches/selftest_ac.sp reads at its operating point (a
* mismatch-sensitive DC level, settled in both; the pair's zero of DR3 is the .ac part's
* zero_ac_mv, since the test path sleeps at t = 0 here); i3_mod, M3's peak signal current over its mean at 400-500 ns
* (DR1); ripple_mv, vpk's most peak-to-peak over the 2 ns before a strobe (DR8); kick_mv,
* the most differential input step vpk - vtap in the 5 ns after a strobe (DR4).
* Wake (issue 13, section 1; the selftest_wake bench): benches/selftest.sh --wake starts en and
* the reference low, raises them at 100 ns and delays the whole sequence above (the tone, the
* tester's reset and start, M3's window and the run's end) by tshift = 2 us; the
* code must be the one of the run that starts on.
.include spice/lna.spice
.include spice/libnac.spice
.include benches/gain_seq_cosim.inc
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
* the test path: libnac's test_en is gain_seq's (gain_seq_cosim.inc), high from E0 (175 ns)
* until done rises (925 ns)
Ibias vdd ibias 100u
.include benches/tester.inc
* Time points on the tester clock's rising threshold crossings (25.5 ns + k 50 ns for Vclk's
* 25 ns delay, 1 ns edges and 50 ns period in benches/tester.inc), where gs_adc reads the clock:
* an adc_bridge reads its input only at the simulator's time points, so without a point there
* every strobe came up to one step late (10 ps at tmax 20 ps, 25 ps at 50 ps), and the strobes'
* kicks then moved vpk by up to 0.15 mV by the fourth decision (ff_hot_rh; failure note 75).
* This source's corners are breakpoints; it drives nothing.
Vclk_bp clk_bp 0 PULSE(0 1 25.5n 1p 1p 1p 50n)
Xdut rfin out ibias en test_en cmp_clk cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
* the comparator's SR latch starts from a defined state
.ic v(cmp)=0
* the tone starts tshift after t = 0 (benches/tester.inc; 0 but in the selftest_wake bench)
Btone src 0 V = 28.28e-3*min(max(time - {tshift}, 0)/20n, 1)*sin(2*pi*1e9*(time - {tshift}))
Rs src rfin 50
.control
set num_threads=1
* only what the measurements read; the taps for the reading only
save v(cmp_clk) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(vdd) v(xdut.vpk) v(xdut.vrep) v(xdut.vtap) i(v.xdut.xlna.xstages.vd3) v(xdut.xlna.xbias.a)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
+ v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
* the tester's delay: benches/tester.inc's .param tshift, 0 but in the selftest_wake bench,
* where benches/selftest.sh --wake sets both to 2 us. The run's end, vdd's reading and M3's
* window move with the sequence; with no delay the end and the window are the literals
* they always were (400n + 0 is not 400n in its last bit, and a window edge on a time point
* then moved i3_mod in its fifth digit).
let tshift = 0
set tstop = "1340n"
set i3_from = "400n"
set i3_to = "500n"
if tshift gt 0
  let tstop_s = 1340n + tshift
  let i3_from_s = 400n + tshift
  let i3_to_s = 500n + tshift
  set tstop = "$&tstop_s"
  set i3_from = "$&i3_from_s"
  set i3_to = "$&i3_to_s"
end
* one analysis only
tran 20p $tstop 0 50p
meas tran vddv find v(vdd) at=$&tshift
let half = vddv/2
* the code as soon as done rises (code and done change on the same clock edge)
let tdone = 0
meas tran tdone when v(done)=half rise=1
if tdone le 0
  echo "Error: done did not rise before the run's end"
end
let tcode = tdone + 1e-9
meas tran c0 find v(code0) at=$&tcode
meas tran c1 find v(code1) at=$&tcode
meas tran c2 find v(code2) at=$&tcode
meas tran c3 find v(code3) at=$&tcode
meas tran dn find v(done) at=$&tcode
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)
let done = dn gt half
print done
meas tran i3max max i(v.xdut.xlna.xstages.vd3) from=$i3_from to=$i3_to
meas tran i3min min i(v.xdut.xlna.xstages.vd3) from=$i3_from to=$i3_to
meas tran i3avg avg i(v.xdut.xlna.xstages.vd3) from=$i3_from to=$i3_to
let i3_mod = (i3max - i3min)/2/i3avg
print i3_mod
let dvin = v(xdut.vpk) - v(xdut.vtap)
let ripple_mv = 0
let kick_mv = 0
let k = 1
while k <= 4
  let ts = 0
  meas tran ts when v(cmp_clk)=half rise=$&k
  if ts le 0
    echo "Error: no strobe $&k on cmp_clk"
  end
  let ta = ts - 2n
  let tb = ts + 5n
  meas tran ppk pp v(xdut.vpk) from=$&ta to=$&ts
  meas tran d0 find dvin at=$&ts
  meas tran dmax max dvin from=$&ts to=$&tb
  meas tran dmin min dvin from=$&ts to=$&tb
  let kk = 1000*max(abs(dmax - d0), abs(dmin - d0))
  if 1000*ppk gt ripple_mv
    let ripple_mv = 1000*ppk
  end
  if kk gt kick_mv
    let kick_mv = kk
  end
  let k = k + 1
end
print ripple_mv
print kick_mv
print code
print code > selftest.txt
meas tran aref find v(xdut.xlna.xbias.a) at=$&tcode
let ref_mv = aref*1000
print ref_mv
print ref_mv >> selftest.txt
* reading begins (design review R10; tests/cases/selftest_reading.sp holds these lines too)
* the unquantised reading: vpk, vrep and every tap t0..t15 at the last decision, the fourth
* rising edge of cmp_clk; measure.selftest interpolates between the taps that bracket vpk
let tdec = 0
meas tran tdec when v(cmp_clk)=half rise=4
if tdec le 0
  echo "Error: no fourth strobe on cmp_clk for the reading"
end
meas tran vpk_dec find v(xdut.vpk) at=$&tdec
meas tran vrep_dec find v(xdut.vrep) at=$&tdec
print vpk_dec >> selftest.txt
print vrep_dec >> selftest.txt
let k = 0
while k <= 15
  meas tran tap$&k find v(xdut.t$&k) at=$&tdec
  print tap$&k >> selftest.txt
  let k = k + 1
end
* reading ends
.endc
.end
