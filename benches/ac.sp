* ac bench: Libnac's gain, input match and noise figure over 0.4-2.4 GHz
* (the architecture, section Benches and rows). A 50-ohm port drives rfin; out carries the
* 300 fF mixer-input load. The test path is idle (no select, no strobe).
* Figures: measure.ac (post) reads ac.raw and noise.raw: gain_min_db (row gain), nf_max_db
* (nf), s11_max_db (s11), nf_1g_db (nf_1g), gain_ripple_db (gain_ripple), gain_1g_db,
* gain_2g4_db (DR6), s11_max_ghz (DR5); measure.shares reads shares_1g.txt: each group's
* share of F - 1 at 1 GHz, the devices grouped by their nets in the run's netlist, so that
* the extraction's renamed devices group as the schematic's (R5); the bleed's with its
* mirror (DR2), the drawn gate resistances (R4).
* This deck prints idd_ma (DR7, against sp's) and cx_pf, the capacitance that x shows at
* 2.4 GHz with rfin driven from 50 ohm (DR5).
.include spice/lna.spice
.include spice/libnac.spice
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
Ibias vdd ibias 100u
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Xdut rfin out ibias en test_en clk0 cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
CL out 0 300f
.include benches/test_path_idle.inc
* probe for the x-node capacitance, idle (ac 0) until the last run
Ix 0 xdut.xlna.x dc 0 ac 0
.control
set num_threads=1
save all
op
let idd_ma = -i(VDD)*1000
print idd_ma
ac lin 21 0.4g 2.4g
write ac.raw v(src) v(rfin) v(out)
noise v(out) Vsrc lin 21 0.4g 2.4g
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
noise v(out) Vsrc lin 1 1g 1g 1
print all > shares_1g.txt
alter Vsrc acmag = 0
alter Ix acmag = 1
ac lin 1 2.4g 2.4g
let cx_pf = imag(1/v(xdut.xlna.x))/(2*pi*2.4e9)*1e12
print cx_pf
.endc
.end
