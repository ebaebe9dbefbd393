* iip3-sweep: the long two-tone sweep on the model (make iip3-sweep), at the corner whose
* card it includes (make model's typical one). The 50-ohm port, the 300 fF load and 100 uA
* into ibias, as in the model bench. Tones f1 and f1 + 5 MHz of amplitude a each (peak
* open-circuit volts), rising over 10 ns by a raised cosine; a fixed step of 10 ps, 41 points
* a period at 2.4 GHz, so that the 200 ns beat from 30 ns holds whole periods of every tone.
*   sw_<a>.raw      f1 = 1.5 GHz, -45 to -5 dBm a tone in 1 dB steps
*   band_<f1>.raw   -27 dBm a tone, f1 from 0.4 to 2.4 GHz in 0.1 GHz steps
* Filled by the Makefile: @OSDI@, @CARD@, @VDD@, @SWEEP@ (amplitudes), @BAND@ (f1, Hz),
* @A27@ (the amplitude of -27 dBm).
.param a2=0 f1=1.5e9
.include @CARD@
VDD vdd 0 @VDD@
Ibias vdd ibias 100u
Bsrc src 0 V = a2*(sin(2*pi*f1*time) + sin(2*pi*(f1 + 5e6)*time))
+ * (time < 10n ? 0.5*(1-cos(pi*time/10n)) : 1)
Rs src rfin 50
Nlna rfin out ibias vdd 0 libnac_lna_fit
CL out 0 300f
.options reltol=1e-8 abstol=1e-15 vntol=1e-10
.control
pre_osdi @OSDI@
set num_threads=1
save v(src) v(out)
foreach a @SWEEP@
  alterparam a2=$a
  reset
  tran 10p 230.5n 0 10p
  linearize v(src) v(out)
  write sw_{$a}.raw v(src) v(out)
end
foreach f @BAND@
  alterparam a2=@A27@
  alterparam f1=$f
  reset
  tran 10p 230.5n 0 10p
  linearize v(src) v(out)
  write band_{$f}.raw v(src) v(out)
end
.endc
.end
