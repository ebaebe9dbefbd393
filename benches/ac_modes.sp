* ac_modes bench: the band rows between the modes (issue 13, section 2): gain, NF and S11 must
* not move by more than 0.05 dB between test_en low and high, since the detector's load on out
* stays. The ac bench's circuit, port, load and sweeps (benches/ac.sp: 50-ohm port on rfin,
* 300 fF on out, .ac and .noise over 0.4-2.4 GHz in 0.1 GHz steps, the test path's strobe and
* selects at rest), run twice in one deck: first in mission mode, test_en low, as the ac bench
* runs; then test_en high, the test path on. Each run has its own operating point.
* Written: ac_low.raw, noise_low.raw, ac_high.raw, noise_high.raw, each as the ac bench's
* ac.raw and noise.raw, and test_en.txt (vdd and test_en at each run's operating point, for
* measure.ac_modes to check the modes). Figures (measure.ac_modes, with measure.ac's figures of each run):
* gain_shift_db, nf_shift_db, s11_shift_db (the magnitude of gain_min_db, nf_max_db and
* s11_max_db low minus high) and band_shift_db, the largest of the three (row band_shift).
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
* the test path at rest (its source Vten on test_en, 0 V: mission mode)
.include benches/test_path_idle.inc
.control
set num_threads=1
* mission mode: test_en low
op
let vdd_low = v(vdd)
let test_en_low = v(test_en)
print vdd_low test_en_low > test_en.txt
ac lin 21 0.4g 2.4g
write ac_low.raw v(src) v(rfin) v(out)
noise v(out) Vsrc lin 21 0.4g 2.4g
setplot noise1
write noise_low.raw frequency inoise_spectrum onoise_spectrum
* test mode: test_en at vdd; each noise run makes a spectrum plot and an integrated one, so
* this run's spectrum is noise3 (measure.ac_modes fails on a plot without the spectrum)
let ten_high = @vdd[dc]
alter vten dc = $&ten_high
op
let vdd_high = v(vdd)
let test_en_high = v(test_en)
print vdd_high test_en_high >> test_en.txt
ac lin 21 0.4g 2.4g
write ac_high.raw v(src) v(rfin) v(out)
noise v(out) Vsrc lin 21 0.4g 2.4g
setplot noise3
write noise_high.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
