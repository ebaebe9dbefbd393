* An input network of benches/selftest.sh (pad.inc, written beside this deck by the test: the
* tester's 50-ohm source from node src to rfin, through a pad or not) between a 1 V source
* and a 50-ohm load on rfin. A matched pad of loss A dB shows the source 50 ohm, so the
* source sees 100 ohm in all, and rfin gets 0.5 V / 10^(A/20).
Vsrc src 0 dc 1
.include pad.inc
Rload rfin 0 50
.control
set num_threads=1
op
let rin = -v(src)/i(vsrc)
let loss_db = -20*log10(v(rfin)/0.5)
print rin > pad_check.txt
print loss_db >> pad_check.txt
.endc
.end
