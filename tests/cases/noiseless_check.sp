* Is a resistor with noisy=0 noiseless in this ngspice, also after alter? Two dividers,
* each a source resistor into a 50-ohm load with noisy=0: Rs (noisy=0) and Rsn (the
* default, noisy). .noise at 27 C, 0.4-2.4 GHz: first with Rs = 50 ohm (noise_a.raw),
* then after `alter Rs 25` (noise_b.raw), then the noisy divider (noise_n.raw), whose
* input-referred noise must be 4 k T Rsn. The test reads the three spectra.
.options temp=27
Vsrc src 0 dc 0 ac 1
Rs src out 50 noisy=0
Rl out 0 50 noisy=0
Vsrcn srcn 0 dc 0 ac 1
Rsn srcn outn 50
Rln outn 0 50 noisy=0
.control
set num_threads=1
noise v(out) Vsrc lin 3 0.4g 2.4g
setplot noise1
write noise_a.raw frequency inoise_spectrum onoise_spectrum
destroy all
alter Rs 25
noise v(out) Vsrc lin 3 0.4g 2.4g
setplot noise1
write noise_b.raw frequency inoise_spectrum onoise_spectrum
destroy all
noise v(outn) Vsrcn lin 3 0.4g 2.4g
setplot noise1
write noise_n.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
