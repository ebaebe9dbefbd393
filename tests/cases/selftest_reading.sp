* The self-test's unquantised reading (design review R10) on a made-up ladder: writes
* selftest.txt as benches/selftest_tran.sp does, with the bench's own reading lines (between
* 'reading begins' and 'reading ends', checked equal to the bench's by tests/test_post.py).
* xdut holds vrep at 0.6 V, a 16-tap string above it fed with 10 uA (vrep-t0 500 ohm, then
* 100 (k + 1) ohm from t_k to t_k+1: taps 0.605, 0.606, 0.608, ... 0.725 V) and vpk, which
* is {vpk_at} only from 350 to 450 ns, around the fourth strobe (cmp_clk rises at 100, 200,
* 300 and 400 ns): read anywhere else, the reading is wrong. vpk.cir sets .param vpk_at.
.include vpk.cir
.subckt dut
Vrep vrep 0 0.6
R15 t0 vrep 500
R14 t1 t0 100
R13 t2 t1 200
R12 t3 t2 300
R11 t4 t3 400
R10 t5 t4 500
R9 t6 t5 600
R8 t7 t6 700
R7 t8 t7 800
R6 t9 t8 900
R5 t10 t9 1000
R4 t11 t10 1100
R3 t12 t11 1200
R2 t13 t12 1300
R1 t14 t13 1400
R0 t15 t14 1500
Il 0 t15 10u
Vpk vpk 0 PWL(0 0.5 350n 0.5 351n {vpk_at} 450n {vpk_at} 451n 0.9)
.ends dut
xdut dut
Vclk cmp_clk 0 PULSE(0 1.8 99.5n 1n 1n 49n 100n)
Rclk cmp_clk 0 1k
.control
set num_threads=1
set numdgt=10
tran 1n 500n
let half = 0.9
let code = 3
let gain_1g_db = 9.2
print code > selftest.txt
print gain_1g_db >> selftest.txt
* the mismatch witness of both parts (lna_bias's node a in the bench), equal here
let ref_mv = 810.1
let ref_ac_mv = 810.1
print ref_mv >> selftest.txt
print ref_ac_mv >> selftest.txt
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
