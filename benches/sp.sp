* sp bench: Libnac as a two-port with 50-ohm ports at rfin and out, 10 MHz-10 GHz
* (the architecture, section Benches and rows). Both ports go through ideal DC blocks
* (1 F), so the operating point is the application's (DR7): idd_ma must equal the ac
* bench's within 1 %. Run A drives port 1 (sp1.raw), run B port 2 (sp2.raw); measure.sp
* (post) gives k_min (row k_min), mu_min, delta_max and the 1 GHz S-parameters.
.include spice/lna.spice
.include spice/libnac.spice
VDD vdd 0 {vdd}
* the IP on (en high)
Ven en 0 {vdd}
Ibias vdd ibias 100u
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 dc 0 ac 0
Rp1 s1 p1 50
Rp2 s2 p2 50
Cb1 p1 rfin 1
Cb2 p2 out 1
* rfin has no DC path of its own behind Cin; 1 Gohm holds it at 0 V as the application's
* 50-ohm source does, and is negligible against the port at 10 MHz and above
Rdc rfin 0 1G
Xdut rfin out ibias en test_en clk0 cmp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 libnac
.include benches/test_path_idle.inc
.control
set num_threads=1
op
let idd_ma = -i(VDD)*1000
print idd_ma
ac dec 50 10meg 10g
write sp1.raw v(p1) v(p2) v(s1) v(s2)
alter Vs1 acmag = 0
alter Vs2 acmag = 1
ac dec 50 10meg 10g
write sp2.raw v(p1) v(p2) v(s1) v(s2)
.endc
.end
