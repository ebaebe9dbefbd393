* Two-port S-parameter bench, built as the project's sp bench: 50-ohm ports at p1 and p2,
* run A drives port 1 (sp1.raw), run B drives port 2 (sp2.raw).
* dut.cir, which the test writes beside this deck, holds the DUT and its instance.
vs1 s1 0 dc 0 ac 1
vs2 s2 0 dc 0 ac 0
rp1 s1 p1 50
rp2 s2 p2 50
.include dut.cir
.control
set num_threads=1
ac dec 50 10meg 10g
write sp1.raw v(p1) v(p2) v(s1) v(s2)
alter vs1 acmag = 0
alter vs2 acmag = 1
ac dec 50 10meg 10g
write sp2.raw v(p1) v(p2) v(s1) v(s2)
.endc
.end
