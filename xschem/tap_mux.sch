v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_mux: 16 transmission gates, one-hot select (sel_k high connects t_k to vtap)} -400 -700 0 0 0.4 0.4 {}
T {Load is the comparator's gate (no DC current): Ron only sets settling, (Ron + ladder) x C(vtap) << 50 ns.} -400 -640 0 0 0.25 0.25 {}
T {NMOS is lvt: at ss_cold 1.62 V and vtap 1.0 V its Vgs is 0.62 V, where nfet_01v8 (Vt ~0.67) is off;} -400 -610 0 0 0.25 0.25 {}
T {PMOS (|Vt| ~0.9 V at L 0.15, ss_cold) helps only near the top of the range. W 4: Ron <= 1.1 kohm to vtap 0.7 V, 4.8 kohm at 0.8 V (ss_cold); the comparator's ~1.2 pF gate load then settles in a few ns.} -400 -580 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=t0}
C {ipin.sym} -340 -500 0 0 {name=p2 lab=t1}
C {ipin.sym} -280 -500 0 0 {name=p3 lab=t2}
C {ipin.sym} -220 -500 0 0 {name=p4 lab=t3}
C {ipin.sym} -160 -500 0 0 {name=p5 lab=t4}
C {ipin.sym} -100 -500 0 0 {name=p6 lab=t5}
C {ipin.sym} -40 -500 0 0 {name=p7 lab=t6}
C {ipin.sym} 20 -500 0 0 {name=p8 lab=t7}
C {ipin.sym} 80 -500 0 0 {name=p9 lab=t8}
C {ipin.sym} 140 -500 0 0 {name=p10 lab=t9}
C {ipin.sym} 200 -500 0 0 {name=p11 lab=t10}
C {ipin.sym} 260 -500 0 0 {name=p12 lab=t11}
C {ipin.sym} 320 -500 0 0 {name=p13 lab=t12}
C {ipin.sym} 380 -500 0 0 {name=p14 lab=t13}
C {ipin.sym} 440 -500 0 0 {name=p15 lab=t14}
C {ipin.sym} 500 -500 0 0 {name=p16 lab=t15}
C {ipin.sym} -400 -440 0 0 {name=p17 lab=sel0}
C {ipin.sym} -340 -440 0 0 {name=p18 lab=sel1}
C {ipin.sym} -280 -440 0 0 {name=p19 lab=sel2}
C {ipin.sym} -220 -440 0 0 {name=p20 lab=sel3}
C {ipin.sym} -160 -440 0 0 {name=p21 lab=sel4}
C {ipin.sym} -100 -440 0 0 {name=p22 lab=sel5}
C {ipin.sym} -40 -440 0 0 {name=p23 lab=sel6}
C {ipin.sym} 20 -440 0 0 {name=p24 lab=sel7}
C {ipin.sym} 80 -440 0 0 {name=p25 lab=sel8}
C {ipin.sym} 140 -440 0 0 {name=p26 lab=sel9}
C {ipin.sym} 200 -440 0 0 {name=p27 lab=sel10}
C {ipin.sym} 260 -440 0 0 {name=p28 lab=sel11}
C {ipin.sym} 320 -440 0 0 {name=p29 lab=sel12}
C {ipin.sym} 380 -440 0 0 {name=p30 lab=sel13}
C {ipin.sym} 440 -440 0 0 {name=p31 lab=sel14}
C {ipin.sym} 500 -440 0 0 {name=p32 lab=sel15}
C {opin.sym} 700 -380 0 0 {name=p33 lab=vtap}
C {iopin.sym} 760 -380 0 0 {name=p34 lab=vdd}
C {iopin.sym} 820 -380 0 0 {name=p35 lab=vss}
C {ipin.sym} 880 -380 0 0 {name=p36 lab=tenb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN0 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vtap}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {TG n, lvt, W 4: carries vtap up to 0.8 V at ss_cold 1.62 V} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP0 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vtap}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=t0}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=selb0}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {TG p, W 4: takes over above ~1 V} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=selb0}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=sel0}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdd}
T {select inverter, min size} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l13 lab=selb0}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=sel0}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=vtap}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=vtap}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=selb1}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 0 {name=l25 lab=selb1}
C {lab_pin.sym} 220 430 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l27 lab=sel1}
C {lab_pin.sym} 220 400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 0 {name=l29 lab=selb1}
C {lab_pin.sym} 180 500 0 0 {name=l30 lab=sel1}
C {lab_pin.sym} 220 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=t2}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=vtap}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP2 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=vtap}
C {lab_pin.sym} 420 230 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 380 200 0 0 {name=l39 lab=selb2}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=selb2}
C {lab_pin.sym} 420 430 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=sel2}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 0 {name=l45 lab=selb2}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=sel2}
C {lab_pin.sym} 420 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN3 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l49 lab=t3}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 620 30 0 0 {name=l51 lab=vtap}
C {lab_pin.sym} 620 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=vtap}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=t3}
C {lab_pin.sym} 580 200 0 0 {name=l55 lab=selb3}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=selb3}
C {lab_pin.sym} 620 430 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l59 lab=sel3}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 0 {name=l61 lab=selb3}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=sel3}
C {lab_pin.sym} 620 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN4 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=t4}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=sel4}
C {lab_pin.sym} 820 30 0 0 {name=l67 lab=vtap}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP4 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 0 {name=l69 lab=vtap}
C {lab_pin.sym} 820 230 0 0 {name=l70 lab=t4}
C {lab_pin.sym} 780 200 0 0 {name=l71 lab=selb4}
C {lab_pin.sym} 820 200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MIP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 370 0 0 {name=l73 lab=selb4}
C {lab_pin.sym} 820 430 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l75 lab=sel4}
C {lab_pin.sym} 820 400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 470 0 0 {name=l77 lab=selb4}
C {lab_pin.sym} 780 500 0 0 {name=l78 lab=sel4}
C {lab_pin.sym} 820 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN5 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l81 lab=t5}
C {lab_pin.sym} 980 0 0 0 {name=l82 lab=sel5}
C {lab_pin.sym} 1020 30 0 0 {name=l83 lab=vtap}
C {lab_pin.sym} 1020 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP5 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 0 {name=l85 lab=vtap}
C {lab_pin.sym} 1020 230 0 0 {name=l86 lab=t5}
C {lab_pin.sym} 980 200 0 0 {name=l87 lab=selb5}
C {lab_pin.sym} 1020 200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MIP5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 0 {name=l89 lab=selb5}
C {lab_pin.sym} 1020 430 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l91 lab=sel5}
C {lab_pin.sym} 1020 400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 470 0 0 {name=l93 lab=selb5}
C {lab_pin.sym} 980 500 0 0 {name=l94 lab=sel5}
C {lab_pin.sym} 1020 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN6 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l97 lab=t6}
C {lab_pin.sym} 1180 0 0 0 {name=l98 lab=sel6}
C {lab_pin.sym} 1220 30 0 0 {name=l99 lab=vtap}
C {lab_pin.sym} 1220 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP6 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l101 lab=vtap}
C {lab_pin.sym} 1220 230 0 0 {name=l102 lab=t6}
C {lab_pin.sym} 1180 200 0 0 {name=l103 lab=selb6}
C {lab_pin.sym} 1220 200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MIP6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l105 lab=selb6}
C {lab_pin.sym} 1220 430 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l107 lab=sel6}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 0 {name=l109 lab=selb6}
C {lab_pin.sym} 1180 500 0 0 {name=l110 lab=sel6}
C {lab_pin.sym} 1220 530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN7 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l113 lab=t7}
C {lab_pin.sym} 1380 0 0 0 {name=l114 lab=sel7}
C {lab_pin.sym} 1420 30 0 0 {name=l115 lab=vtap}
C {lab_pin.sym} 1420 0 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP7 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 0 {name=l117 lab=vtap}
C {lab_pin.sym} 1420 230 0 0 {name=l118 lab=t7}
C {lab_pin.sym} 1380 200 0 0 {name=l119 lab=selb7}
C {lab_pin.sym} 1420 200 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MIP7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 370 0 0 {name=l121 lab=selb7}
C {lab_pin.sym} 1420 430 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l123 lab=sel7}
C {lab_pin.sym} 1420 400 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MIN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 470 0 0 {name=l125 lab=selb7}
C {lab_pin.sym} 1380 500 0 0 {name=l126 lab=sel7}
C {lab_pin.sym} 1420 530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 500 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MN8 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l129 lab=t8}
C {lab_pin.sym} 1580 0 0 0 {name=l130 lab=sel8}
C {lab_pin.sym} 1620 30 0 0 {name=l131 lab=vtap}
C {lab_pin.sym} 1620 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MP8 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 0 {name=l133 lab=vtap}
C {lab_pin.sym} 1620 230 0 0 {name=l134 lab=t8}
C {lab_pin.sym} 1580 200 0 0 {name=l135 lab=selb8}
C {lab_pin.sym} 1620 200 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MIP8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 370 0 0 {name=l137 lab=selb8}
C {lab_pin.sym} 1620 430 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l139 lab=sel8}
C {lab_pin.sym} 1620 400 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MIN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l141 lab=selb8}
C {lab_pin.sym} 1580 500 0 0 {name=l142 lab=sel8}
C {lab_pin.sym} 1620 530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MN9 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l145 lab=t9}
C {lab_pin.sym} 1780 0 0 0 {name=l146 lab=sel9}
C {lab_pin.sym} 1820 30 0 0 {name=l147 lab=vtap}
C {lab_pin.sym} 1820 0 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP9 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 170 0 0 {name=l149 lab=vtap}
C {lab_pin.sym} 1820 230 0 0 {name=l150 lab=t9}
C {lab_pin.sym} 1780 200 0 0 {name=l151 lab=selb9}
C {lab_pin.sym} 1820 200 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MIP9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 370 0 0 {name=l153 lab=selb9}
C {lab_pin.sym} 1820 430 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l155 lab=sel9}
C {lab_pin.sym} 1820 400 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MIN9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 470 0 0 {name=l157 lab=selb9}
C {lab_pin.sym} 1780 500 0 0 {name=l158 lab=sel9}
C {lab_pin.sym} 1820 530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MN10 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l161 lab=t10}
C {lab_pin.sym} 1980 0 0 0 {name=l162 lab=sel10}
C {lab_pin.sym} 2020 30 0 0 {name=l163 lab=vtap}
C {lab_pin.sym} 2020 0 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MP10 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 0 {name=l165 lab=vtap}
C {lab_pin.sym} 2020 230 0 0 {name=l166 lab=t10}
C {lab_pin.sym} 1980 200 0 0 {name=l167 lab=selb10}
C {lab_pin.sym} 2020 200 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MIP10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 370 0 0 {name=l169 lab=selb10}
C {lab_pin.sym} 2020 430 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l171 lab=sel10}
C {lab_pin.sym} 2020 400 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MIN10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 470 0 0 {name=l173 lab=selb10}
C {lab_pin.sym} 1980 500 0 0 {name=l174 lab=sel10}
C {lab_pin.sym} 2020 530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MN11 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -30 0 0 {name=l177 lab=t11}
C {lab_pin.sym} 2180 0 0 0 {name=l178 lab=sel11}
C {lab_pin.sym} 2220 30 0 0 {name=l179 lab=vtap}
C {lab_pin.sym} 2220 0 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP11 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 170 0 0 {name=l181 lab=vtap}
C {lab_pin.sym} 2220 230 0 0 {name=l182 lab=t11}
C {lab_pin.sym} 2180 200 0 0 {name=l183 lab=selb11}
C {lab_pin.sym} 2220 200 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MIP11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 370 0 0 {name=l185 lab=selb11}
C {lab_pin.sym} 2220 430 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l187 lab=sel11}
C {lab_pin.sym} 2220 400 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MIN11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 470 0 0 {name=l189 lab=selb11}
C {lab_pin.sym} 2180 500 0 0 {name=l190 lab=sel11}
C {lab_pin.sym} 2220 530 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2220 500 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MN12 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 0 {name=l193 lab=t12}
C {lab_pin.sym} 2380 0 0 0 {name=l194 lab=sel12}
C {lab_pin.sym} 2420 30 0 0 {name=l195 lab=vtap}
C {lab_pin.sym} 2420 0 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MP12 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 170 0 0 {name=l197 lab=vtap}
C {lab_pin.sym} 2420 230 0 0 {name=l198 lab=t12}
C {lab_pin.sym} 2380 200 0 0 {name=l199 lab=selb12}
C {lab_pin.sym} 2420 200 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MIP12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 370 0 0 {name=l201 lab=selb12}
C {lab_pin.sym} 2420 430 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l203 lab=sel12}
C {lab_pin.sym} 2420 400 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MIN12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 470 0 0 {name=l205 lab=selb12}
C {lab_pin.sym} 2380 500 0 0 {name=l206 lab=sel12}
C {lab_pin.sym} 2420 530 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MN13 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -30 0 0 {name=l209 lab=t13}
C {lab_pin.sym} 2580 0 0 0 {name=l210 lab=sel13}
C {lab_pin.sym} 2620 30 0 0 {name=l211 lab=vtap}
C {lab_pin.sym} 2620 0 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MP13 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 170 0 0 {name=l213 lab=vtap}
C {lab_pin.sym} 2620 230 0 0 {name=l214 lab=t13}
C {lab_pin.sym} 2580 200 0 0 {name=l215 lab=selb13}
C {lab_pin.sym} 2620 200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MIP13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 370 0 0 {name=l217 lab=selb13}
C {lab_pin.sym} 2620 430 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l219 lab=sel13}
C {lab_pin.sym} 2620 400 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MIN13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 470 0 0 {name=l221 lab=selb13}
C {lab_pin.sym} 2580 500 0 0 {name=l222 lab=sel13}
C {lab_pin.sym} 2620 530 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2620 500 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MN14 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 0 {name=l225 lab=t14}
C {lab_pin.sym} 2780 0 0 0 {name=l226 lab=sel14}
C {lab_pin.sym} 2820 30 0 0 {name=l227 lab=vtap}
C {lab_pin.sym} 2820 0 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MP14 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 170 0 0 {name=l229 lab=vtap}
C {lab_pin.sym} 2820 230 0 0 {name=l230 lab=t14}
C {lab_pin.sym} 2780 200 0 0 {name=l231 lab=selb14}
C {lab_pin.sym} 2820 200 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MIP14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 370 0 0 {name=l233 lab=selb14}
C {lab_pin.sym} 2820 430 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l235 lab=sel14}
C {lab_pin.sym} 2820 400 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MIN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 470 0 0 {name=l237 lab=selb14}
C {lab_pin.sym} 2780 500 0 0 {name=l238 lab=sel14}
C {lab_pin.sym} 2820 530 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2820 500 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MN15 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -30 0 0 {name=l241 lab=t15}
C {lab_pin.sym} 2980 0 0 0 {name=l242 lab=sel15}
C {lab_pin.sym} 3020 30 0 0 {name=l243 lab=vtap}
C {lab_pin.sym} 3020 0 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MP15 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 170 0 0 {name=l245 lab=vtap}
C {lab_pin.sym} 3020 230 0 0 {name=l246 lab=t15}
C {lab_pin.sym} 2980 200 0 0 {name=l247 lab=selb15}
C {lab_pin.sym} 3020 200 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MIP15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 370 0 0 {name=l249 lab=selb15}
C {lab_pin.sym} 3020 430 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l251 lab=sel15}
C {lab_pin.sym} 3020 400 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=MIN15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 470 0 0 {name=l253 lab=selb15}
C {lab_pin.sym} 2980 500 0 0 {name=l254 lab=sel15}
C {lab_pin.sym} 3020 530 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=l256 lab=vss}
C {capa.sym} 3300 0 0 0 {name=Cw_vtap m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 3300 -30 0 0 {name=l257 lab=vtap}
C {lab_pin.sym} 3300 30 0 0 {name=l258 lab=vss}
T {wire load: vtap route past 16 switches to sa_comp, ~200 um} 3340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 300 0 0 {name=MVD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3360 270 0 1 {name=l_MVD_D sig_type=std_logic lab=vtap}
C {lab_pin.sym} 3320 300 0 0 {name=l_MVD_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 3360 330 0 1 {name=l_MVD_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3360 300 0 1 {name=l_MVD_B sig_type=std_logic lab=vss}
T {holds vtap at vss while the test path sleeps (the taps are at vss then too)} 3410 260 0 0 0.2 0.2 {}
