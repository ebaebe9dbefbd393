v {xschem version=3.4.7 file_version=1.2
*
* libnac_tb: the test schematic of the IP's symbol (xschem/libnac.sym). The deck that xschem
* writes from it is the signoff bench 'symbol' (benches/symbol.sh), at tt; it prints
* gain_1g_db as the ac bench defines it (measure.ac): 20 log10(|v(out)| / (|v(src)|/2)).
}
G {}
K {}
V {}
S {}
E {}
T {libnac_tb: the IP's symbol in mission mode, 1 GHz gain} -700 -560 0 0 0.4 0.4 {}
T {As the ac bench: a 50-ohm source (ac 1 V), the 300 fF mixer load on out, 100 uA from vdd into ibias, en high,
the test path idle as benches/test_path_idle.inc holds it (test_en, cmp_clk and sel0..sel15 at 0 V), cmp open.
Every pin but vss (ground, net 0) is on a net of its own name, so the instance line reads as the .subckt line.
Netlist from the project's root (the symbol's include path and the code block's are relative to it).} -700 -520 0 0 0.2 0.2 {}
C {libnac.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -150 -240 0 0 {name=l_rfin lab=rfin}
C {lab_pin.sym} 150 -240 0 1 {name=l_out lab=out}
C {lab_pin.sym} -150 -180 0 0 {name=l_ibias lab=ibias}
C {lab_pin.sym} -150 -120 0 0 {name=l_en lab=en}
C {lab_pin.sym} -150 -100 0 0 {name=l_test_en lab=test_en}
C {lab_pin.sym} -150 -80 0 0 {name=l_cmp_clk lab=cmp_clk}
C {lab_pin.sym} 150 -80 0 1 {name=l_cmp lab=cmp}
C {lab_pin.sym} -150 -40 0 0 {name=l_sel0 lab=sel0}
C {lab_pin.sym} -150 -20 0 0 {name=l_sel1 lab=sel1}
C {lab_pin.sym} -150 0 0 0 {name=l_sel2 lab=sel2}
C {lab_pin.sym} -150 20 0 0 {name=l_sel3 lab=sel3}
C {lab_pin.sym} -150 40 0 0 {name=l_sel4 lab=sel4}
C {lab_pin.sym} -150 60 0 0 {name=l_sel5 lab=sel5}
C {lab_pin.sym} -150 80 0 0 {name=l_sel6 lab=sel6}
C {lab_pin.sym} -150 100 0 0 {name=l_sel7 lab=sel7}
C {lab_pin.sym} -150 120 0 0 {name=l_sel8 lab=sel8}
C {lab_pin.sym} -150 140 0 0 {name=l_sel9 lab=sel9}
C {lab_pin.sym} -150 160 0 0 {name=l_sel10 lab=sel10}
C {lab_pin.sym} -150 180 0 0 {name=l_sel11 lab=sel11}
C {lab_pin.sym} -150 200 0 0 {name=l_sel12 lab=sel12}
C {lab_pin.sym} -150 220 0 0 {name=l_sel13 lab=sel13}
C {lab_pin.sym} -150 240 0 0 {name=l_sel14 lab=sel14}
C {lab_pin.sym} -150 260 0 0 {name=l_sel15 lab=sel15}
C {lab_pin.sym} 0 -300 3 1 {name=l_vdd lab=vdd}
C {gnd.sym} 0 300 0 0 {name=l_vss lab=0}
C {vsource.sym} -600 -210 0 0 {name=Vsrc value="dc 0 ac 1" savecurrent=false}
T {Vsrc: ac 1 V open circuit;
gain over its half, the available voltage} -580 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} -600 -240 0 0 {name=l1 lab=src}
C {gnd.sym} -600 -180 0 0 {name=l2 lab=0}
C {res.sym} -400 -210 0 0 {name=Rs value=50 m=1}
T {Rs: the 50-ohm port} -380 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 -240 0 0 {name=l3 lab=src}
C {lab_pin.sym} -400 -180 0 0 {name=l4 lab=rfin}
C {capa.sym} 300 -210 0 0 {name=CL value=300f m=1}
T {CL: the mixer's input, 300 fF} 320 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -240 0 1 {name=l5 lab=out}
C {gnd.sym} 300 -180 0 0 {name=l6 lab=0}
C {vsource.sym} -600 -390 0 0 {name=VDD value=\{vdd\} savecurrent=false}
T {VDD: the corner's supply (signoff's parameter vdd)} -580 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} -600 -420 0 0 {name=l7 lab=vdd}
C {gnd.sym} -600 -360 0 0 {name=l8 lab=0}
C {isource.sym} -400 -390 0 0 {name=Ibias value=100u}
T {Ibias: 100 uA from vdd into ibias} -380 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 -420 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -400 -360 0 0 {name=l10 lab=ibias}
C {vsource.sym} -600 -50 0 0 {name=Ven value=\{vdd\} savecurrent=false}
T {Ven: en high, the IP on} -580 -40 0 0 0.15 0.15 {}
C {lab_pin.sym} -600 -80 0 0 {name=l11 lab=en}
C {gnd.sym} -600 -20 0 0 {name=l12 lab=0}
C {code_shown.sym} 300 0 0 0 {name=bench only_toplevel=true value="* lna, the level between libnac (the symbol's spice_sym_def) and the xschem leaves
.include spice/lna.spice
.control
set num_threads=1
save v(src) v(out)
ac lin 1 1g 1g
let gain_1g_db = 20*log10(mag(v(out))/(mag(v(src))/2))
print gain_1g_db
.endc
"}
C {vsource.sym} -600 100 0 0 {name=Vten value=0 savecurrent=false}
C {lab_pin.sym} -600 70 0 0 {name=l13 lab=test_en}
C {gnd.sym} -600 130 0 0 {name=l14 lab=0}
C {vsource.sym} -500 100 0 0 {name=Vclk value=0 savecurrent=false}
C {lab_pin.sym} -500 70 0 0 {name=l15 lab=cmp_clk}
C {gnd.sym} -500 130 0 0 {name=l16 lab=0}
C {vsource.sym} -400 100 0 0 {name=Vsel[0:15] value=0 savecurrent=false}
C {lab_pin.sym} -400 70 0 0 {name=l17 lab=sel0,sel1,sel2,sel3,sel4,sel5,sel6,sel7,sel8,sel9,sel10,sel11,sel12,sel13,sel14,sel15}
C {gnd.sym} -400 130 0 0 {name=l18 lab=0}
C {noconn.sym} 150 -80 0 1 {name=l19}
