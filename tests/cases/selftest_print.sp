* Writes selftest.txt as the project's selftest deck did before the unquantised reading
* (design review R10): ngspice's print, first with > and then appended with >>, of the code
* and the gain alone. measure.selftest must refuse it (no vpk_dec, no taps).
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
let code = 11
let gain_1g_db = 17.03
print code > selftest.txt
print gain_1g_db >> selftest.txt
.endc
.end
