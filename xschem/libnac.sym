v {xschem version=3.4.7 file_version=1.2
*
* libnac: the Libnac IP, a 0.4-2.4 GHz noise-cancelling LNA with its gain self-test path.
* The symbol has no schematic: its netlist is the hand-written subcircuit libnac of
* spice/libnac.spice (spice_sym_def), whose .subckt line also gives the instance line's pin
* order. That subcircuit calls lna (spice/lna.spice) and the xschem leaves, which the deck
* that places this symbol supplies (in a signoff bench: $SIGNOFF_NETLIST).
* Run xschem from the project's root: the path in spice_sym_def is relative to it.
*
* Pins, in the .subckt's order: rfin out ibias en test_en cmp_clk cmp sel0 ... sel15 vdd vss.
* RF on the left (rfin) and right (out), the bias current (ibias) under rfin, the test
* path's controls grouped below (en, test_en, cmp_clk, sel0..sel15 in; cmp out, opposite
* cmp_clk), supplies top (vdd) and bottom (vss).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include spice/libnac.spice"
}
V {}
S {}
E {}
L 4 -130 -280 130 -280 {}
L 4 -130 280 130 280 {}
L 4 -130 -280 -130 280 {}
L 4 130 -280 130 280 {}
L 4 -130 -140 130 -140 {dash=4}
L 4 -150 -240 -130 -240 {}
L 4 130 -240 150 -240 {}
L 4 -150 -180 -130 -180 {}
L 4 -150 -120 -130 -120 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -80 -130 -80 {}
L 4 130 -80 150 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
L 4 -150 80 -130 80 {}
L 4 -150 100 -130 100 {}
L 4 -150 120 -130 120 {}
L 4 -150 140 -130 140 {}
L 4 -150 160 -130 160 {}
L 4 -150 180 -130 180 {}
L 4 -150 200 -130 200 {}
L 4 -150 220 -130 220 {}
L 4 -150 240 -130 240 {}
L 4 -150 260 -130 260 {}
L 4 0 -300 0 -280 {}
L 4 0 280 0 300 {}
P 4 4 -20 -260 -20 -220 20 -240 -20 -260 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=rfin dir=in}
B 5 147.5 -242.5 152.5 -237.5 {name=out dir=out}
B 5 -152.5 -182.5 -147.5 -177.5 {name=ibias dir=in}
B 5 -152.5 -122.5 -147.5 -117.5 {name=en dir=in}
B 5 -152.5 -102.5 -147.5 -97.5 {name=test_en dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=cmp_clk dir=in}
B 5 147.5 -82.5 152.5 -77.5 {name=cmp dir=out}
B 5 -152.5 -42.5 -147.5 -37.5 {name=sel0 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=sel1 dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=sel2 dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=sel3 dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=sel4 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=sel5 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=sel6 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=sel7 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=sel8 dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=sel9 dir=in}
B 5 -152.5 157.5 -147.5 162.5 {name=sel10 dir=in}
B 5 -152.5 177.5 -147.5 182.5 {name=sel11 dir=in}
B 5 -152.5 197.5 -147.5 202.5 {name=sel12 dir=in}
B 5 -152.5 217.5 -147.5 222.5 {name=sel13 dir=in}
B 5 -152.5 237.5 -147.5 242.5 {name=sel14 dir=in}
B 5 -152.5 257.5 -147.5 262.5 {name=sel15 dir=in}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
T {@symname} 30 -200 0 0 0.3 0.3 {}
T {@name} 135 -300 0 0 0.2 0.2 {}
T {LNA 0.4-2.4 GHz} 30 -175 0 0 0.15 0.15 {}
T {controls} 30 -130 0 0 0.15 0.15 {}
T {rfin} -125 -250 0 0 0.2 0.2 {}
T {out} 125 -250 0 1 0.2 0.2 {}
T {ibias} -125 -190 0 0 0.2 0.2 {}
T {en} -125 -130 0 0 0.2 0.2 {}
T {test_en} -125 -110 0 0 0.2 0.2 {}
T {cmp_clk} -125 -90 0 0 0.2 0.2 {}
T {cmp} 125 -90 0 1 0.2 0.2 {}
T {sel0} -125 -50 0 0 0.2 0.2 {}
T {sel1} -125 -30 0 0 0.2 0.2 {}
T {sel2} -125 -10 0 0 0.2 0.2 {}
T {sel3} -125 10 0 0 0.2 0.2 {}
T {sel4} -125 30 0 0 0.2 0.2 {}
T {sel5} -125 50 0 0 0.2 0.2 {}
T {sel6} -125 70 0 0 0.2 0.2 {}
T {sel7} -125 90 0 0 0.2 0.2 {}
T {sel8} -125 110 0 0 0.2 0.2 {}
T {sel9} -125 130 0 0 0.2 0.2 {}
T {sel10} -125 150 0 0 0.2 0.2 {}
T {sel11} -125 170 0 0 0.2 0.2 {}
T {sel12} -125 190 0 0 0.2 0.2 {}
T {sel13} -125 210 0 0 0.2 0.2 {}
T {sel14} -125 230 0 0 0.2 0.2 {}
T {sel15} -125 250 0 0 0.2 0.2 {}
T {vdd} 5 -275 0 0 0.2 0.2 {}
T {vss} 5 258 0 0 0.2 0.2 {}
