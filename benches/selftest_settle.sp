* selftest settling (design review R11): how vpk - vrep settles once the tester's tone
* starts, with the test path as the search finds it before its first strobe. Run by
* `make selftest-settling` (a scratch configuration, no row) at the five corners.
* The tone is benches/selftest_tran.sp's: -27 dBm at 1 GHz through 50 ohm, a 20 ns ramp from
* t = 0. sel8 is high (tap 8, the first trial's) and cmp_clk low: no strobe, so no kick, and
* nothing but the tone moves vpk. The step is the selftest transient's (tmax 50 ps).
* Printed, each a mean over the 5 ns (five tone cycles) that end at T ns:
*   dv_mv_T   vpk - vrep, T = 100, 150, ..., 1500, and 575, 675, 775 and 875 (the 5 ns
*             before each strobe of benches/selftest_tran.sp); dv_mv_0, the operating point's
*   err_uv_T  dv_mv_T - dv_mv_1500, in uV: what is left to settle at T (against 1.5 us)
*   g_mv_T    the detector gate's mean less vbd (M1's gate, AC-coupled from out by C1
*             and fed from vbd through R1), T = 100, 200, 300, 400, 575, 675, 775, 875, 1500
*   vrep_mv_T vrep's move from the operating point (vbd's filter reaches both followers)
*   out_mv_T  out's mean move from the operating point (the amplifier's own DC shift)
*   settle_100uv_ns, settle_20uv_ns  the time from which |err_uv_T| stays within 100 uV and
*             20 uV, on the 50 ns grid (the first grid time after the last one outside).
* Where one mode leads, its time constant is 100 ns / ln(err_uv_300 / err_uv_400).
.include spice/lna.spice
.include spice/libnac.spice
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
* the test path on for the whole run (test_en high). No sequencer here (sel8 and cmp_clk come
* from sources), so a source stands for gain_seq's test_en as well, which in the tester's
* sequence is high from E0 (175 ns) until done rises.
Vten test_en 0 {vdd}
Ibias vdd ibias 100u
Xdut rfin out ibias en test_en cmp_clk cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
Vclk cmp_clk 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 {vdd}
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
* the comparator's SR latch starts from a defined state
.ic v(cmp)=0
Btone src 0 V = 28.28e-3*min(time/20n, 1)*sin(2*pi*1e9*time)
Rs src rfin 50
.control
set num_threads=1
save v(out) v(xdut.vpk) v(xdut.vrep) v(xdut.vbd) v(xdut.xdet.g)
tran 20p 1500n 0 50p
* Means over whole tone cycles from running integrals (integ, trapezoidal on the time points)
* read at the window's ends: ngspice's meas avg is off by about 0.15 % of a swing (0.15 mV on
* g's 100 mV). meas keeps 7 significant digits, so each integrand is a small deviation: from
* vpk - vrep at 1.5 us, from vrep's and out's operating point, and g less vbd.
let dv = 1000*(v(xdut.vpk) - v(xdut.vrep))
meas tran dv0 find dv at=0
meas tran dvlast find dv at=1500n
meas tran vr0 find v(xdut.vrep) at=0
meas tran out0 find v(out) at=0
let dvi = integ(dv - dvlast)
let gi = integ(1000*(v(xdut.xdet.g) - v(xdut.vbd)))
let vrepi = integ(1000*(v(xdut.vrep) - vr0))
let outi = integ(1000*(v(out) - out0))
let dv_mv_0 = dv0
print dv_mv_0
meas tran ia find dvi at=1495n
meas tran ib find dvi at=1500n
let dvend = (ib - ia)/5e-9
let last100 = 0
let last20 = 0
let tn = 100
while tn <= 1500
  let ta = (tn - 5)*1e-9
  let tb = tn*1e-9
  let ia = -1e9
  let ib = -1e9
  meas tran ia find dvi at=$&ta
  meas tran ib find dvi at=$&tb
  if (ia lt -1e8) | (ib lt -1e8)
    echo "Error: no mean of vpk - vrep at $&tn ns"
  end
  let dv_mv_$&tn = dvlast + (ib - ia)/5e-9
  let err_uv_$&tn = 1000*((ib - ia)/5e-9 - dvend)
  if abs(err_uv_$&tn) gt 100
    let last100 = tn
  end
  if abs(err_uv_$&tn) gt 20
    let last20 = tn
  end
  print dv_mv_$&tn
  print err_uv_$&tn
  let tn = tn + 50
end
foreach tv 100 200 300 400 575 675 775 875 1500
  let ta = ($tv - 5)*1e-9
  let tb = $tv*1e-9
  meas tran ia find dvi at=$&ta
  meas tran ib find dvi at=$&tb
  let dv_mv_$tv = dvlast + (ib - ia)/5e-9
  let err_uv_$tv = 1000*((ib - ia)/5e-9 - dvend)
  meas tran ga find gi at=$&ta
  meas tran gb find gi at=$&tb
  meas tran va find vrepi at=$&ta
  meas tran vb find vrepi at=$&tb
  meas tran oa find outi at=$&ta
  meas tran ob find outi at=$&tb
  let g_mv_$tv = (gb - ga)/5e-9
  let vrep_mv_$tv = (vb - va)/5e-9
  let out_mv_$tv = (ob - oa)/5e-9
  if ($tv % 100) ne 0
    print dv_mv_$tv
    print err_uv_$tv
  end
  print g_mv_$tv
  print vrep_mv_$tv
  print out_mv_$tv
end
let settle_100uv_ns = last100 + 50
let settle_20uv_ns = last20 + 50
print settle_100uv_ns
print settle_20uv_ns
.endc
.end
