* sp_noise bench: Libnac's two-port noise parameters over 0.4-2.4 GHz, for the Touchstone
* files (make touchstone). The DUT, its supply, bias, enable, port-2 termination and idle
* test path are the sp bench's (benches/sp.sp), so that the file's S and its noise data
* come from one netlist and one operating point; no row judges this bench.
* Port 1 sees five noiseless source terminations Zs in turn (Rt + 1/(jwCt), the bench's
* own elements, Rt with noisy=0); for each, an .ac run gives Zs as the DUT sees it
* (zsK.raw: v(src), v(rfin), i(vsrc)) and a .noise run the input-referred noise
* (nzK.raw: inoise_spectrum, the DUT's noise alone, since the termination is noiseless).
* measure.noiseparams (post) fits en, in and their correlation to the five spectra and
* prints NFmin, Gamma_opt and Rn at 0.4, 1 and 2.4 GHz and NF with a 50-ohm source.
* Terminations: 1: 50 ohm; 2: 25 ohm; 3: 100 ohm; 4: 25 ohm + 1.5 pF (-j265..-j44 ohm over
* the band); 5: 50 ohm + 3 pF (-j133..-j22 ohm). Real parts on both sides of 50 ohm and two
* reactances fix the four unknowns at every frequency. No inductor: with one in the
* source, ngspice's .noise read 1e-6 to 1e-5 off at random (failure note 82).
.include spice/lna.spice
.include spice/libnac.spice
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
Ibias vdd ibias 100u
Vsrc src 0 dc 0 ac 1
* the source termination; Ct is 1 F (a DC block, as the sp bench's Cb1) unless altered
Rt src t1 50 noisy=0
Ct t1 rfin 1
* rfin has no DC path of its own behind Cin; 1 Gohm holds it at 0 V as the sp bench's Rdc
* does; noiseless here so that only the DUT's noise is referred to the input
Rdc rfin 0 1G noisy=0
* port 2: the sp bench's 50-ohm port through its DC block, noiseless (a two-port's noise
* parameters do not depend on its load, whose noise is not the DUT's)
Cb2 p2 out 1
Rp2 p2 0 50 noisy=0
Xdut rfin out ibias en test_en clk0 cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
.include benches/test_path_idle.inc
.control
set num_threads=1
op
let idd_ma = -i(VDD)*1000
print idd_ma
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
