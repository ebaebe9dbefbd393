* model bench, transistor part 1: the small-signal amplifier that the model is fitted to.
* lna alone (spice/lna.spice: the two drawn stages, their bias and the coil), a 50-ohm port
* on rfin and the 300 fF mixer load on out. Run A drives the port: rfin's admittance and
* the transfers to x, y and out (lna_ac.raw); run B injects 1 A into out with the port
* terminated: out's impedance (lna_out.raw). The operating point gives the model's DC
* figures: out's level, the supply current and the bias pin's voltage.
* Used by benches/model.sh, which puts the run's header and netlist ahead of these lines.
.include spice/lna.spice
VDD vdd 0 {vdd}
Ibias vdd ibias 100u
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Xdut rfin out ibias vdd 0 vbd vbt vdd 0 vdd ten tenb lna
CL out 0 300f
Iout 0 out dc 0 ac 0
.control
set num_threads=1
op
let vout_dc = v(out)
let idd_a = -i(VDD) - 100e-6
let vbias = v(ibias)
print vout_dc idd_a vbias > lna_op.txt
ac dec 40 10meg 10g
write lna_ac.raw v(src) v(rfin) v(out) v(xdut.x) v(xdut.xstages.y)
alter Vsrc acmag = 0
alter Iout acmag = 1
ac dec 40 10meg 10g
write lna_out.raw v(out) v(rfin)
.endc
.end
