* Gain, S11 and noise bench, built as the project's ac bench: a 50-ohm source at rfin,
* .ac and .noise 0.4-2.4 GHz in 0.1 GHz steps, the output into a noiseless 50-ohm load
* (the output port; the two-port's NF leaves the load's noise out).
* dut.cir holds the DUT and its instance (rfin -> out); run.cir sets the run's
* temperature (.options temp) and the source's dtemp (.param src_dtemp).
.include run.cir
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 dtemp={src_dtemp}
rload out 0 50 noisy=0
.include dut.cir
.control
set num_threads=1
ac lin 21 0.4g 2.4g
write ac.raw v(src) v(rfin) v(out)
noise v(out) vsrc lin 21 0.4g 2.4g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
