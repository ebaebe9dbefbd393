* em bench's operating point (benches/em.sh, signoff/core.toml): lna of spice/lna.spice, the
* two drawn stages (extracted) with lna_bias (its schematic, build/xschem/lna_bias.spice) and
* the bench's 100 uA into ibias, as libnac runs them: the currents that the metal carries in
* the product. The 50-ohm port is quiet and the 300 fF load sits on out; vbd and vbt, the test
* path's biases, are left open (no DC current of the stages flows through them).
* measure.em deck puts the run's header and the extracted cells before this (each cell
* wrapped with a 0 V source on every port) and fills the PRINTS placeholder with the port
* currents and the currents of the devices it sums.
* One analysis only, `op`: a failed operating point stops the deck (no transient after it).
* Not the ideal bias of benches/stages.sp: that sets lower currents (M1 2.50 mA against
* 3.58 mA at tt, and less at ff_cold than at tt where lna_bias gives more).
.include spice/lna.spice
.include build/xschem/lna_bias.spice
VDD vdd 0 {vdd}
Ibias vdd ibias 100u
Rs 0 rfin 50
Xdut rfin out ibias vdd 0 vbd vbt vdd 0 vdd ten tenb lna
CL out 0 300f
.control
set num_threads=1
op
let em_idd_ma = -i(VDD)*1000
print em_idd_ma
@PRINTS@
.endc
.end
