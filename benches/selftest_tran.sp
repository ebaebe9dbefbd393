* selftest bench, transient part: the tester sequence (the architecture, sections Benches
* and rows and Sequence), run by benches/selftest.sh with the run's header and netlist.
* A 50-ohm port carries a -27 dBm 1 GHz tone (28.28 mV peak EMF, 14.14 mV available) with a
* 20 ns ramp from t = 0; gain_seq runs through d_cosim on the 20 MHz clock; the code is read
* at 990 ns. Its Icarus simulation runs once per ngspice process, so this deck holds one
* analysis; the 1 GHz .ac of the same run is benches/selftest_ac.sp.
* Written to selftest.txt for measure.selftest: code (and zero_mv, to check that both parts
* drew the same mismatch); for the unquantised reading (design review R10), vpk_dec, vrep_dec
* and tap0 .. tap15 (the ladder's t0 .. t15), in volts at the last decision, the fourth rising
* edge of cmp_clk, from which measure.selftest interpolates gain_read_db.
* Printed: done (1 when the sequence ended); zero_mv = vpk - vrep at
* t = 0, before the tone (DR3); i3_mod, M3's peak signal current over its mean at 400-500 ns
* (DR1); ripple_mv, vpk's most peak-to-peak over the 2 ns before a strobe (DR8); kick_mv,
* the most differential input step vpk - vtap in the 5 ns after a strobe (DR4).
.include spice/lna.spice
.include spice/libnac.spice
.include benches/gain_seq_cosim.inc
VDD vdd 0 {vdd}
Ibias vdd ibias 100u
.include benches/tester.inc
Xdut rfin out ibias cmp_clk cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
* the comparator's SR latch starts from a defined state
.ic v(cmp)=0
Btone src 0 V = 28.28e-3*min(time/20n, 1)*sin(2*pi*1e9*time)
Rs src rfin 50
.control
set num_threads=1
save v(out) v(cmp) v(cmp_clk) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(vdd) v(xdut.vpk) v(xdut.vrep) v(xdut.vtap) i(v.xdut.xlna.xstages.vd3)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
+ v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
* one analysis only: its operating point (t = 0, before the tone) gives the pair's zero
tran 20p 1u 0 20p
meas tran vddv find v(vdd) at=0
let half = vddv/2
meas tran vpk0 find v(xdut.vpk) at=0
meas tran vrep0 find v(xdut.vrep) at=0
let zero_mv = (vpk0 - vrep0)*1000
print zero_mv
meas tran c0 find v(code0) at=990n
meas tran c1 find v(code1) at=990n
meas tran c2 find v(code2) at=990n
meas tran c3 find v(code3) at=990n
meas tran dn find v(done) at=990n
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)
let done = dn gt half
print done
meas tran i3max max i(v.xdut.xlna.xstages.vd3) from=400n to=500n
meas tran i3min min i(v.xdut.xlna.xstages.vd3) from=400n to=500n
meas tran i3avg avg i(v.xdut.xlna.xstages.vd3) from=400n to=500n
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
print zero_mv >> selftest.txt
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
