* model bench, model part: model/libnac_lna.va (compiled by OpenVAF) with the card that
* measure.lna_model fitted at this corner (libnac_lna.mod), in the transistors' fixture:
* the 50-ohm port on rfin, the 300 fF load on out, 100 uA into ibias.
*   .ac over 0.4-2.4 GHz with the 1 GHz point (va_ac.raw): the model_gain row
*   two tones at 1.5 GHz and 1.505 GHz, each of amplitude a (tt_<a>.raw), at the three
*   levels of the row's tones: the iip3 row and IM3's slope
*   one tone at 1.5 GHz over the compression sweep (vc_<a>.raw): the model's 1 dB point
* Tones rise over 10 ns by a raised cosine; fixed step of 1/40 of 1.5 GHz's period, so
* that 200 ns (the 5 MHz beat) holds whole periods of every tone and product.
* Used by benches/model.sh, which fills @OSDI@, @CARD@, @VDD@, @TWO@ and @COMP@.
.param a2=0 a1t=0
.include @CARD@
VDD vdd 0 @VDD@
Ibias vdd ibias 100u
Vac sac 0 dc 0 ac 1
Bsrc src sac V = (a2*(sin(2*pi*1.5e9*time) + sin(2*pi*1.505e9*time)) + a1t*sin(2*pi*1.5e9*time))
+ * (time < 10n ? 0.5*(1-cos(pi*time/10n)) : 1)
Rs src rfin 50
Nlna rfin out ibias vdd 0 libnac_lna_fit
CL out 0 300f
.options reltol=1e-8 abstol=1e-15 vntol=1e-10
.control
pre_osdi @OSDI@
set num_threads=1
ac lin 21 0.4g 2.4g
write va_ac.raw v(src) v(out)
alter Vac acmag = 0
save v(src) v(out)
foreach a @TWO@
  alterparam a2=$a
  alterparam a1t=0
  reset
  tran 16.6666667p 230.5n 0 16.6666667p
  linearize v(src) v(out)
  write tt_{$a}.raw v(src) v(out)
end
foreach a @COMP@
  alterparam a2=0
  alterparam a1t=$a
  reset
  tran 16.6666667p 50.5n 0 16.6666667p
  linearize v(src) v(out)
  write vc_{$a}.raw v(src) v(out)
end
.endc
.end
