* model bench, transistor part 2: the compression run at one frequency (@FR@ Hz).
* lna alone with the 50-ohm port and the 300 fF load, as in part 1. One tone whose
* envelope rises over 10 ns by a raised cosine (so that the AC-coupling and bias networks
* see no step), at each source amplitude of the list (peak open-circuit volts: 0.01 V is
* -36 dBm available); measure.lna_model takes the complex fundamental of out against the
* source's over 20 ns of whole periods from 30 ns on (settled to 0.001 dB at tt).
* Fixed step of 1/40 of a period, the same for every amplitude, so that the integration
* error cancels in the ratios of the compression curve (40 against 80 points a period moved
* a3 by 0.8 % at tt, 1.5 GHz).
* Used by benches/model.sh, which fills @FR@, @DT@ and @AMPS@.
.include spice/lna.spice
.param amp=0.01
VDD vdd 0 {vdd}
Ibias vdd ibias 100u
Bsrc src 0 V = amp*sin(2*pi*@FR@*time)*(time < 10n ? 0.5*(1-cos(pi*time/10n)) : 1)
Rs src rfin 50
Xdut rfin out ibias vdd 0 vbd vbt vdd 0 vdd ten tenb lna
CL out 0 300f
.options reltol=1e-4
.control
set num_threads=1
save v(src) v(out)
foreach a @AMPS@
  alterparam amp=$a
  reset
  tran @DT@ 50.5n 0 @DT@
  linearize v(src) v(out)
  write comp_@FR@_{$a}.raw v(src) v(out)
end
.endc
.end
