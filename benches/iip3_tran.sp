* iip3_tran bench, transistor part: two tones at 1.5 GHz and 1.505 GHz, each of amplitude a
* (peak open-circuit volts; itr_<a>.raw), on lna alone with the 50-ohm port and the
* 300 fF load, at the levels of the model bench's two tones, for the check that the
* model's a3 holds (benches/iip3_tran.sh). The tones rise over 10 ns by a raised cosine;
* the 5 MHz beat moves the bias networks (Csf with Rsb, the bias filters), so the window
* of one beat period (200 ns) starts at 230 ns. Fixed step of 1/40 of 1.5 GHz's period.
* Used by benches/iip3_tran.sh, which puts the run's header and netlist ahead of these
* lines and fills @TWO@ and @TSTOP@.
.include spice/lna.spice
.param a2=0
VDD vdd 0 {vdd}
Ibias vdd ibias 100u
Bsrc src 0 V = a2*(sin(2*pi*1.5e9*time) + sin(2*pi*1.505e9*time))
+ * (time < 10n ? 0.5*(1-cos(pi*time/10n)) : 1)
Rs src rfin 50
Xdut rfin out ibias vdd 0 vbd vbt vdd 0 vdd ten tenb lna
CL out 0 300f
.options reltol=1e-4
.control
set num_threads=1
save v(src) v(out)
foreach a @TWO@
  alterparam a2=$a
  reset
  tran 16.6666667p @TSTOP@ 0 16.6666667p
  linearize v(src) v(out)
  write itr_{$a}.raw v(src) v(out)
end
.endc
.end
