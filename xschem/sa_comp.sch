v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_comp: two resistively loaded preamp stages, StrongARM latch, NOR SR latch. q = 1 when inp > inn.} -600 -900 0 0 0.4 0.4 {}
T {clk high: evaluate (decision on the rising edge); clk low: reset, q held by the SR latch. ~33 uA static at tt.} -600 -840 0 0 0.25 0.25 {}
C {ipin.sym} -600 -780 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -780 0 0 {name=p2 lab=inn}
C {ipin.sym} -440 -780 0 0 {name=p3 lab=clk}
C {opin.sym} -360 -780 0 0 {name=p4 lab=q}
C {iopin.sym} -280 -780 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -780 0 0 {name=p6 lab=vss}
C {ipin.sym} -120 -780 0 0 {name=p7 lab=tenb}
T {Bias: I = (vdd - Vgs(MB)) / (RB1 + RB2): 4.8 uA at tt, 3.7 at ss_cold; vcas is a tap of the same string.} -600 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -500 0 0 {name=RB1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -530 0 0 {name=l1 lab=rbt}
C {lab_pin.sym} -600 -470 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} -620 -500 0 0 {name=l3 lab=vss}
T {RB1 + RB2 = 251 kohm (W 0.35: ~1 kohm/um)} -560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -400 0 0 {name=RB2 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 -430 0 0 {name=l4 lab=vcas}
C {lab_pin.sym} -600 -370 0 0 {name=l5 lab=vb}
C {lab_pin.sym} -620 -400 0 0 {name=l6 lab=vss}
T {vcas = Vgs(MB) + I*RB2: 1.16-1.38 V over corners, tracks vdd} -560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MB W=20 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -330 0 0 {name=l7 lab=vb}
C {lab_pin.sym} -620 -300 0 0 {name=l8 lab=vb}
C {lab_pin.sym} -580 -270 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l10 lab=vss}
T {mirror reference, W/L 10} -540 -320 0 0 0.2 0.2 {}
T {Stage 1: lvt pair, W/L 130 in weak inversion (Vgs 0.41-0.48 V): works from cm 0.5 V at ss_cold (tail >= 3 UT).} 0 -600 0 0 0.2 0.2 {}
T {W*L 294 um2 a device: sigma(pair) = 5.46 mV*um * sqrt(2/294) = 0.45 mV; whole comparator 0.53 mV (30 samples).} 0 -575 0 0 0.2 0.2 {}
T {Cascodes hold the pair's drains still: no Miller charge on the inputs, and latch kick stays off them (DR4).} 0 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=RL1A W=0.69 L=73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -480 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 -420 0 0 {name=l12 lab=o1a}
C {lab_pin.sym} -20 -450 0 0 {name=l13 lab=vss}
T {35 kohm: 0.31 V drop at 9 uA, gain ~8; tau ~6 ns, so a 30 mV overload clears in one cycle} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -450 0 0 {name=RL1B W=0.69 L=73 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -480 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 300 -420 0 0 {name=l15 lab=o1b}
C {lab_pin.sym} 280 -450 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -320 0 0 {name=M1CA W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -350 0 0 {name=l17 lab=o1a}
C {lab_pin.sym} -20 -320 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 20 -290 0 0 {name=l19 lab=c1a}
C {lab_pin.sym} 20 -320 0 0 {name=l20 lab=vss}
T {cascode} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -320 0 0 {name=M1CB W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -350 0 0 {name=l21 lab=o1b}
C {lab_pin.sym} 280 -320 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 320 -290 0 0 {name=l23 lab=c1b}
C {lab_pin.sym} 320 -320 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1A W=196 L=1.5 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=c1a}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=s1}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=vss}
T {input pair} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M1B W=196 L=1.5 nf=14 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 0 {name=l29 lab=c1b}
C {lab_pin.sym} 280 -200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 320 -170 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 320 -200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -80 0 0 {name=M1T W=80 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 -110 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 130 -80 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 170 -50 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 170 -80 0 0 {name=l36 lab=vss}
T {tail 4x MB: 17.7 uA at tt; in weak inversion it holds its current down to ~3 UT} 210 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -300 0 0 {name=CNA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 650 -270 0 0 {name=l38 lab=o1b}
T {~100 fF = Cgs/A1 (1.0 pF / 8): a vtap step moves s1 and pulls charge through M1A's Cgs; the cross cap returns it} 690 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -300 0 0 {name=CNB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -330 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 750 -270 0 0 {name=l40 lab=o1a}
C {capa.sym} 500 -450 0 0 {name=Cw_o1a m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 -480 0 0 {name=l41 lab=o1a}
C {lab_pin.sym} 500 -420 0 0 {name=l42 lab=vss}
C {capa.sym} 560 -450 0 0 {name=Cw_o1b m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 -480 0 0 {name=l43 lab=o1b}
C {lab_pin.sym} 560 -420 0 0 {name=l44 lab=vss}
T {Stage 2: nfet_01v8 pair at vdd - 0.3 V: sigma 1.7 mV, /8 at the input; 100 kohm loads, gain ~8, tau ~3 ns.} 800 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -450 0 0 {name=RL2A W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -480 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 -420 0 0 {name=l46 lab=o2p}
C {lab_pin.sym} 780 -450 0 0 {name=l47 lab=vss}
T {100 kohm: 0.49 V drop at 4.9 uA, latch input at vdd - 0.5 V} 840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -450 0 0 {name=RL2B W=0.69 L=211 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -480 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1100 -420 0 0 {name=l49 lab=o2n}
C {lab_pin.sym} 1080 -450 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M2A W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 0 {name=l51 lab=o2p}
C {lab_pin.sym} 780 -200 0 0 {name=l52 lab=o1a}
C {lab_pin.sym} 820 -170 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 820 -200 0 0 {name=l54 lab=vss}
T {o1a falls with inp, so its drain o2p rises with inp} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M2B W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -230 0 0 {name=l55 lab=o2n}
C {lab_pin.sym} 1080 -200 0 0 {name=l56 lab=o1b}
C {lab_pin.sym} 1120 -170 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 1120 -200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 -80 0 0 {name=M2T W=40 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 -110 0 0 {name=l59 lab=s2}
C {lab_pin.sym} 930 -80 0 0 {name=l60 lab=vb}
C {lab_pin.sym} 970 -50 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 970 -80 0 0 {name=l62 lab=vss}
T {tail 2x MB: 9.8 uA at tt} 1010 -100 0 0 0.2 0.2 {}
C {capa.sym} 1300 -450 0 0 {name=Cw_o2p m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 -480 0 0 {name=l63 lab=o2p}
C {lab_pin.sym} 1300 -420 0 0 {name=l64 lab=vss}
C {capa.sym} 1360 -450 0 0 {name=Cw_o2n m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 -480 0 0 {name=l65 lab=o2n}
C {lab_pin.sym} 1360 -420 0 0 {name=l66 lab=vss}
T {Clock buffer and StrongARM latch} 1600 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MCK1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -530 0 0 {name=l67 lab=ckb}
C {lab_pin.sym} 1620 -470 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1620 -500 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MCK1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -430 0 0 {name=l71 lab=ckb}
C {lab_pin.sym} 1580 -400 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 1620 -370 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MCK2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -530 0 0 {name=l75 lab=ck}
C {lab_pin.sym} 1820 -470 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} 1820 -500 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MCK2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -430 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 1780 -400 0 0 {name=l80 lab=ckb}
C {lab_pin.sym} 1820 -370 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1820 -400 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -560 0 0 {name=MRA W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -590 0 0 {name=l83 lab=xa}
C {lab_pin.sym} 2120 -530 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2080 -560 0 0 {name=l85 lab=ck}
C {lab_pin.sym} 2120 -560 0 0 {name=l86 lab=vdd}
T {reset: xa xb da db to vdd while clk low} 2160 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -560 0 0 {name=MRB W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -590 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 2520 -530 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2480 -560 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 2520 -560 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -460 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -490 0 0 {name=l91 lab=xa}
C {lab_pin.sym} 2220 -430 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2180 -460 0 0 {name=l93 lab=xb}
C {lab_pin.sym} 2220 -460 0 0 {name=l94 lab=vdd}
T {cross-coupled} 2260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -460 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -490 0 0 {name=l95 lab=xb}
C {lab_pin.sym} 2420 -430 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 2380 -460 0 0 {name=l97 lab=xa}
C {lab_pin.sym} 2420 -460 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -340 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -370 0 0 {name=l99 lab=xa}
C {lab_pin.sym} 2180 -340 0 0 {name=l100 lab=xb}
C {lab_pin.sym} 2220 -310 0 0 {name=l101 lab=da}
C {lab_pin.sym} 2220 -340 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -370 0 0 {name=l103 lab=xb}
C {lab_pin.sym} 2380 -340 0 0 {name=l104 lab=xa}
C {lab_pin.sym} 2420 -310 0 0 {name=l105 lab=db}
C {lab_pin.sym} 2420 -340 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=MRC W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -290 0 0 {name=l107 lab=da}
C {lab_pin.sym} 2020 -230 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1980 -260 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 2020 -260 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -260 0 0 {name=MRD W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -290 0 0 {name=l111 lab=db}
C {lab_pin.sym} 2620 -230 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2580 -260 0 0 {name=l113 lab=ck}
C {lab_pin.sym} 2620 -260 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -180 0 0 {name=MLA W=2 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -210 0 0 {name=l115 lab=da}
C {lab_pin.sym} 2180 -180 0 0 {name=l116 lab=o2p}
C {lab_pin.sym} 2220 -150 0 0 {name=l117 lab=lt}
C {lab_pin.sym} 2220 -180 0 0 {name=l118 lab=vss}
T {latch pair; its offset is divided by ~60 at the input} 2260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -180 0 0 {name=MLB W=2 L=0.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -210 0 0 {name=l119 lab=db}
C {lab_pin.sym} 2380 -180 0 0 {name=l120 lab=o2n}
C {lab_pin.sym} 2420 -150 0 0 {name=l121 lab=lt}
C {lab_pin.sym} 2420 -180 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -80 0 0 {name=MLT W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -110 0 0 {name=l123 lab=lt}
C {lab_pin.sym} 2280 -80 0 0 {name=l124 lab=ck}
C {lab_pin.sym} 2320 -50 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2320 -80 0 0 {name=l126 lab=vss}
T {clocked tail} 2360 -100 0 0 0.2 0.2 {}
C {capa.sym} 2800 -460 0 0 {name=Cw_xa m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -490 0 0 {name=l127 lab=xa}
C {lab_pin.sym} 2800 -430 0 0 {name=l128 lab=vss}
C {capa.sym} 2860 -460 0 0 {name=Cw_xb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -490 0 0 {name=l129 lab=xb}
C {lab_pin.sym} 2860 -430 0 0 {name=l130 lab=vss}
T {xa and xb each drive one inverter: at every decision both inverters sit in the same state,} 3100 -700 0 0 0.2 0.2 {}
T {so the latch sees equal loads whatever q holds (a NAND latch on xa/xb loads them by q's state: hysteresis).} 3100 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -620 0 0 {name=MIAP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -650 0 0 {name=l131 lab=sa}
C {lab_pin.sym} 3120 -590 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 3080 -620 0 0 {name=l133 lab=xa}
C {lab_pin.sym} 3120 -620 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -520 0 0 {name=MIAN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -550 0 0 {name=l135 lab=sa}
C {lab_pin.sym} 3080 -520 0 0 {name=l136 lab=xa}
C {lab_pin.sym} 3120 -490 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3120 -520 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -620 0 0 {name=MIBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -650 0 0 {name=l139 lab=sb}
C {lab_pin.sym} 3320 -590 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 3280 -620 0 0 {name=l141 lab=xb}
C {lab_pin.sym} 3320 -620 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -520 0 0 {name=MIBN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 -550 0 0 {name=l143 lab=sb}
C {lab_pin.sym} 3280 -520 0 0 {name=l144 lab=xb}
C {lab_pin.sym} 3320 -490 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 3320 -520 0 0 {name=l146 lab=vss}
T {NOR SR latch: sa high (inp > inn) sets qi; both low holds} 3100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -380 0 0 {name=MS1PA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -410 0 0 {name=l147 lab=m1}
C {lab_pin.sym} 3120 -350 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 3080 -380 0 0 {name=l149 lab=sa}
C {lab_pin.sym} 3120 -380 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -280 0 0 {name=MS1PB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -310 0 0 {name=l151 lab=qbi}
C {lab_pin.sym} 3120 -250 0 0 {name=l152 lab=m1}
C {lab_pin.sym} 3080 -280 0 0 {name=l153 lab=qi}
C {lab_pin.sym} 3120 -280 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -180 0 0 {name=MS1NA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -210 0 0 {name=l155 lab=qbi}
C {lab_pin.sym} 3080 -180 0 0 {name=l156 lab=sa}
C {lab_pin.sym} 3120 -150 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3120 -180 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -180 0 0 {name=MS1NB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3270 -210 0 0 {name=l159 lab=qbi}
C {lab_pin.sym} 3230 -180 0 0 {name=l160 lab=qi}
C {lab_pin.sym} 3270 -150 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3270 -180 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -380 0 0 {name=MS2PA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -410 0 0 {name=l163 lab=m2}
C {lab_pin.sym} 3520 -350 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 3480 -380 0 0 {name=l165 lab=sb}
C {lab_pin.sym} 3520 -380 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -280 0 0 {name=MS2PB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -310 0 0 {name=l167 lab=qi}
C {lab_pin.sym} 3520 -250 0 0 {name=l168 lab=m2}
C {lab_pin.sym} 3480 -280 0 0 {name=l169 lab=qbi}
C {lab_pin.sym} 3520 -280 0 0 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -180 0 0 {name=MS2NA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -210 0 0 {name=l171 lab=qi}
C {lab_pin.sym} 3480 -180 0 0 {name=l172 lab=sb}
C {lab_pin.sym} 3520 -150 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3520 -180 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3650 -180 0 0 {name=MS2NB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3670 -210 0 0 {name=l175 lab=qi}
C {lab_pin.sym} 3630 -180 0 0 {name=l176 lab=qbi}
C {lab_pin.sym} 3670 -150 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3670 -180 0 0 {name=l178 lab=vss}
T {Output inverter on qbi (q = qi), dummy inverter on qi keeps the latch's loads equal} 3100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -40 0 0 {name=MOP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -70 0 0 {name=l179 lab=q}
C {lab_pin.sym} 3120 -10 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 3080 -40 0 0 {name=l181 lab=qbi}
C {lab_pin.sym} 3120 -40 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 60 0 0 {name=MON W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 30 0 0 {name=l183 lab=q}
C {lab_pin.sym} 3080 60 0 0 {name=l184 lab=qbi}
C {lab_pin.sym} 3120 90 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 3120 60 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -40 0 0 {name=MODP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -70 0 0 {name=l187 lab=qd}
C {lab_pin.sym} 3520 -10 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 3480 -40 0 0 {name=l189 lab=qi}
C {lab_pin.sym} 3520 -40 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 60 0 0 {name=MODN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 30 0 0 {name=l191 lab=qd}
C {lab_pin.sym} 3480 60 0 0 {name=l192 lab=qi}
C {lab_pin.sym} 3520 90 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3520 60 0 0 {name=l194 lab=vss}
T {Asleep (tenb high): MSB opens the bias string and MSD holds vb at vss, so both tails and the cascodes are off; the clock stays low (reset), the SR latch keeps q.} -600 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1000 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 970 0 1 {name=l_MSB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 1000 0 0 {name=l_MSB_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} -580 1030 0 1 {name=l_MSB_D sig_type=std_logic lab=rbt}
C {lab_pin.sym} -580 1000 0 1 {name=l_MSB_B sig_type=std_logic lab=vdd}
T {bias string switch: about 1 kohm against 251 kohm} -530 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l_MSD_D sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 1000 0 0 {name=l_MSD_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 20 1030 0 1 {name=l_MSD_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l_MSD_B sig_type=std_logic lab=vss}
T {holds vb (MB and the tails) at vss} 70 960 0 0 0.2 0.2 {}
