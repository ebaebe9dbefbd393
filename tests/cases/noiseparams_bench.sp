* Noise-parameter bench, built as the project's sp_noise bench (benches/sp_noise.sp): the
* same five noiseless source terminations at the DUT's input (rfin), each with its .ac run
* (zsK.raw) and its .noise run (nzK.raw), 41 points 0.4-2.4 GHz, and the same noiseless
* 50-ohm port-2 load on out. tests/test_noiseparams.py holds these lines equal to the
* bench's.
* dut.cir holds the DUT and its instance (rfin -> out); run.cir sets the run's
* temperature (.options temp).
.include run.cir
Vsrc src 0 dc 0 ac 1
Rt src t1 50 noisy=0
Ct t1 rfin 1
Rdc rfin 0 1G noisy=0
Cb2 p2 out 1
Rp2 p2 0 50 noisy=0
.include dut.cir
.control
set num_threads=1
op
destroy all
* termination 1: 50 ohm
ac lin 41 0.4g 2.4g
write zs1.raw v(src) v(rfin) i(vsrc)
noise v(out) Vsrc lin 41 0.4g 2.4g
setplot noise1
write nz1.raw frequency inoise_spectrum
destroy all
* termination 2: 25 ohm
alter Rt 25
ac lin 41 0.4g 2.4g
write zs2.raw v(src) v(rfin) i(vsrc)
noise v(out) Vsrc lin 41 0.4g 2.4g
setplot noise1
write nz2.raw frequency inoise_spectrum
destroy all
* termination 3: 100 ohm
alter Rt 100
ac lin 41 0.4g 2.4g
write zs3.raw v(src) v(rfin) i(vsrc)
noise v(out) Vsrc lin 41 0.4g 2.4g
setplot noise1
write nz3.raw frequency inoise_spectrum
destroy all
* termination 4: 25 ohm + 1.5 pF
alter Rt 25
alter Ct 1.5p
ac lin 41 0.4g 2.4g
write zs4.raw v(src) v(rfin) i(vsrc)
noise v(out) Vsrc lin 41 0.4g 2.4g
setplot noise1
write nz4.raw frequency inoise_spectrum
destroy all
* termination 5: 50 ohm + 3 pF
alter Rt 50
alter Ct 3p
ac lin 41 0.4g 2.4g
write zs5.raw v(src) v(rfin) i(vsrc)
noise v(out) Vsrc lin 41 0.4g 2.4g
setplot noise1
write nz5.raw frequency inoise_spectrum
.endc
.end
