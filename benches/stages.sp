* stages bench (signoff/core.toml): the two drawn amplifier stages alone, lna_stages of
* spice/lna.spice (lna_match and lna_cancel with the gate resistances, the x wire load and
* the peaking coil), with an ideal bias in place of lna_bias: the bench's 100 uA into one
* 6.5 um finger of M1's and M2's kind gives vbn (as lna_bias's MNR does, with no filter),
* and an ideal 0.35 V source puts vbc above it (lna_bias's Rc at 100 uA). A 50-ohm port
* drives rfin; out carries the 300 fF mixer load; wk, the wake input, is held at 0 (Mwk off,
* as in operation).
* Figures: gain_1g_db, from the source's available voltage to out at 1 GHz; idd_ma.
.include spice/lna.spice
VDD vdd 0 {vdd}
Iref vdd nref 100u
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58
+ ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 mult=1 m=1
Evbn vbn 0 nref 0 1
Vvbc vbc vbn 0.35
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Xdut rfin out vbn vbc 0 vdd 0 x lna_stages
CL out 0 300f
.control
set num_threads=1
op
let idd_ma = -i(VDD)*1000
print idd_ma
ac lin 1 1g 1g
let gain_1g_db = db(v(out)/0.5)
print gain_1g_db
.endc
.end
