* ac_pkg bench: the ac bench (benches/ac.sp) with the input a package presents (design review
* R14): the 50-ohm port on rfin as there, then a bond wire lbw from rfin to the die's pad,
* which carries cpad to ground (the pad and its ESD pair, as capacitors), and Libnac on pad.
* Defaults: an MCU's QFN, 1 nH of bond wire and 250 fF at the die (rows s11_pkg, nf_pkg,
* gain_pkg). The wire and the pad are ideal: no loss, no noise of their own.
* lbw = 0 is a plain short (ngspice's inductor of 0 H: its branch equation V = jwL.I is
* V = 0), so cpad then sits on the port's node rfin; the input-allowance sweep
* (docs/input_allowance.py) sets both by `signoff sim --at`.
* The port keeps the name rfin: measure.ac (post) reads S11 from v(rfin) against v(src), so
* S11 is the package's input, and NF and gain are taken from the same port.
* No shares, no x probe: the ac bench has those for the bare die.
.include spice/lna.spice
.include spice/libnac.spice
.param lbw=1n cpad=250f
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
Ibias vdd ibias 100u
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Lbw rfin pad {lbw}
Cpad pad 0 {cpad}
Xdut pad out ibias en test_en clk0 cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
.include benches/test_path_idle.inc
.control
set num_threads=1
op
ac lin 21 0.4g 2.4g
write ac.raw v(src) v(rfin) v(out)
noise v(out) Vsrc lin 21 0.4g 2.4g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
