v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_ladder: taps t0..t15 above vrep; tap current I = Vref/Rref, Vref = Vgs of the diode MD2 at 5 uA} -600 -1250 0 0 0.35 0.35 {}
T {t_k - vrep = I * R_k = Vref * R_k / Rref: resistor ratios of one width (1.41 um) set the detector law shape. Segments (design review R9, W40 detector): tap k at the detection of a 6 + k dB die at -27 dBm, at tt, with the amplifier in the loop (10 ps steps, then 0.35 dB lower in reading, as the selftest bench read the first fit at six points), each tap centred between the five corners ends (their spread 0.2-0.4 dB, 0.7 dB at t0). t10-t11 is shorter than t9-t10: above 16 dB the tone compresses the amplifier by about 0.3 dB.} -600 -1200 0 0 0.2 0.2 {}
T {Vref = Vgs(MD2, W16/L1, 5 uA) falls with temperature and tracks the detector shift: tap scale ss_cold 1.10, ff_cold 1.06 of tt, the detector 1.11, 1.06 (figures of an earlier run; the 85 C corners of the present lock were not measured this way).} -600 -1175 0 0 0.2 0.2 {}
T {No PMOS diode sits on top of Vref (pfet |Vgs| is 1.1-1.3 V at ss_cold, 1.62 V): MA senses x as a common gate, MF shifts y to the PMOS gate w, CY (to vdd) is the one dominant pole.} -600 -1150 0 0 0.2 0.2 {}
T {MP1 feeds the string top and MNC takes the same current out at vrep, so the replica follower carries only its own sink (DR3). Supply current 33-35 uA.} -600 -1125 0 0 0.2 0.2 {}
C {ipin.sym} -600 -1000 0 0 {name=p_vrep lab=vrep}
C {ipin.sym} -600 -970 0 0 {name=p_vbt lab=vbt}
C {opin.sym} -600 -940 0 0 {name=p_t0 lab=t0}
C {opin.sym} -600 -910 0 0 {name=p_t1 lab=t1}
C {opin.sym} -600 -880 0 0 {name=p_t2 lab=t2}
C {opin.sym} -600 -850 0 0 {name=p_t3 lab=t3}
C {opin.sym} -600 -820 0 0 {name=p_t4 lab=t4}
C {opin.sym} -600 -790 0 0 {name=p_t5 lab=t5}
C {opin.sym} -600 -760 0 0 {name=p_t6 lab=t6}
C {opin.sym} -600 -730 0 0 {name=p_t7 lab=t7}
C {opin.sym} -600 -700 0 0 {name=p_t8 lab=t8}
C {opin.sym} -600 -670 0 0 {name=p_t9 lab=t9}
C {opin.sym} -600 -640 0 0 {name=p_t10 lab=t10}
C {opin.sym} -600 -610 0 0 {name=p_t11 lab=t11}
C {opin.sym} -600 -580 0 0 {name=p_t12 lab=t12}
C {opin.sym} -600 -550 0 0 {name=p_t13 lab=t13}
C {opin.sym} -600 -520 0 0 {name=p_t14 lab=t14}
C {opin.sym} -600 -490 0 0 {name=p_t15 lab=t15}
C {iopin.sym} -600 -460 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -430 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -400 0 0 {name=p_ten lab=ten}
C {ipin.sym} -600 -370 0 0 {name=p_tenb lab=tenb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MU W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vbt}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {unit sink W2/L2 at vbt: 5 uA (bias contract)} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPB W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -730 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -670 0 0 {name=l6 lab=pb}
C {lab_pin.sym} -20 -700 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 20 -700 0 0 {name=l8 lab=vdd}
T {PMOS diode of the 5 uA} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -700 0 0 {name=MPI W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -730 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 270 -670 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 230 -700 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 270 -700 0 0 {name=l12 lab=vdd}
T {Ib = 5 uA into the MD1-MD2 stack} 310 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -100 0 0 {name=MUJ W=2 L=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -230 -130 0 0 {name=l13 lab=pj}
C {lab_pin.sym} -230 -70 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -270 -100 0 0 {name=l15 lab=vbt}
C {lab_pin.sym} -230 -100 0 0 {name=l16 lab=vss}
T {four W2/L16 at vbt: J about 3 uA (four times the first cut's, so y recovers fast when the test path wakes)} -190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -700 0 0 {name=MPJD W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -230 -730 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -230 -670 0 0 {name=l18 lab=pj}
C {lab_pin.sym} -270 -700 0 0 {name=l19 lab=pj}
C {lab_pin.sym} -230 -700 0 0 {name=l20 lab=vdd}
T {PMOS diode of J} -190 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MPJ W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -730 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 520 -670 0 0 {name=l22 lab=y}
C {lab_pin.sym} 480 -700 0 0 {name=l23 lab=pj}
C {lab_pin.sym} 520 -700 0 0 {name=l24 lab=vdd}
T {J, about 3 uA, into y (load of MA)} 560 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=MJS W=2 L=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -130 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1270 -70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1230 -100 0 0 {name=l27 lab=vbt}
C {lab_pin.sym} 1270 -100 0 0 {name=l28 lab=vss}
T {four W2/L16 like MUJ: takes J back out of x, so Rref carries only the mirrored I} 1310 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=MD1 W=32 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -430 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 270 -370 0 0 {name=l30 lab=mid}
C {lab_pin.sym} 230 -400 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 270 -400 0 0 {name=l32 lab=vss}
T {stack top, same density as MA: vg = Vgs(MD2) + Vgs(MA)} 310 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -100 0 0 {name=MD2 W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -130 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 270 -70 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 230 -100 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 270 -100 0 0 {name=l36 lab=vss}
T {Vref = Vgs(MD2): W/L 16 gives the detector temperature slope (about -0.16 %/K)} 310 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MA W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -430 0 0 {name=l37 lab=y}
C {lab_pin.sym} 520 -370 0 0 {name=l38 lab=x}
C {lab_pin.sym} 480 -400 0 0 {name=l39 lab=vg}
C {lab_pin.sym} 520 -400 0 0 {name=l40 lab=vss}
T {common-gate sense: x = vg - Vgs(MA) = Vref when MA carries J (four of the first cut's W4, 1/2 of MD1 in all, for J/Ib: exact multiples keep x = Vref and the tap scale)} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -400 0 0 {name=MF W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 770 -370 0 0 {name=l42 lab=w}
C {lab_pin.sym} 730 -400 0 0 {name=l43 lab=y}
C {lab_pin.sym} 770 -400 0 0 {name=l44 lab=vss}
T {source follower: y down to the PMOS gate w, keeps MA in saturation at ss_cold} 810 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=MUF W=2 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -130 0 0 {name=l45 lab=w}
C {lab_pin.sym} 770 -70 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 730 -100 0 0 {name=l47 lab=vbt}
C {lab_pin.sym} 770 -100 0 0 {name=l48 lab=vss}
T {sink of MF, eight units (40 uA): slews the 6 pF of mirror gates on w when the test path wakes; with J at 3 uA the taps settle to 0.2 % 0.33-0.70 us after ten rises (0.70 at ss_cold), against 1.2-2.9 us with 5 uA and 0.75 uA (the ladder alone, vbt ramped in 150 ns)} 810 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CY W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 600 -170 0 0 {name=l50 lab=y}
T {0.8 pF to vdd: dominant pole at y; w follows vdd steps (1.5 mV tap kick for a 50 mV step)} 630 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=RREF W=1.41 L=432.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l51 lab=x}
C {lab_pin.sym} 1000 -70 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l53 lab=vss}
T {Rref 100 kohm, 1.41 um wide like the string: I about 5.8 uA at tt} 1030 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MP0 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -730 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 -670 0 0 {name=l55 lab=x}
C {lab_pin.sym} 980 -700 0 0 {name=l56 lab=w}
C {lab_pin.sym} 1020 -700 0 0 {name=l57 lab=vdd}
T {I into Rref; W32/L8 like MP1 and MP2} 1060 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -700 0 0 {name=MP1 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -730 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1270 -670 0 0 {name=l59 lab=t15}
C {lab_pin.sym} 1230 -700 0 0 {name=l60 lab=w}
C {lab_pin.sym} 1270 -700 0 0 {name=l61 lab=vdd}
T {I into the string top; W32/L8 for 0.3 % mirror sigma} 1310 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MP2 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -730 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1520 -670 0 0 {name=l63 lab=nd}
C {lab_pin.sym} 1480 -700 0 0 {name=l64 lab=w}
C {lab_pin.sym} 1520 -700 0 0 {name=l65 lab=vdd}
T {I into the NMOS mirror} 1560 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MND W=32 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -430 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 1520 -370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1480 -400 0 0 {name=l68 lab=nd}
C {lab_pin.sym} 1520 -400 0 0 {name=l69 lab=vss}
T {NMOS diode W32/L8: Vgs 0.61-0.68 V, near vrep, so MNC and MND see like VDS} 1560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -400 0 0 {name=MNC W=32 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -430 0 0 {name=l70 lab=vrep}
C {lab_pin.sym} 1770 -370 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1730 -400 0 0 {name=l72 lab=nd}
C {lab_pin.sym} 1770 -400 0 0 {name=l73 lab=vss}
T {I out at vrep} 1810 -420 0 0 0.2 0.2 {}
C {capa.sym} 2000 -800 0 0 {name=Cw_x m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -830 0 0 {name=l74 lab=x}
C {lab_pin.sym} 2000 -770 0 0 {name=l75 lab=vss}
T {wire load} 2030 -820 0 0 0.2 0.2 {}
C {capa.sym} 2100 -800 0 0 {name=Cw_y m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -830 0 0 {name=l76 lab=y}
C {lab_pin.sym} 2100 -770 0 0 {name=l77 lab=vss}
C {capa.sym} 2200 -800 0 0 {name=Cw_w m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -830 0 0 {name=l78 lab=w}
C {lab_pin.sym} 2200 -770 0 0 {name=l79 lab=vss}
C {capa.sym} 2300 -800 0 0 {name=Cw_pb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 -830 0 0 {name=l80 lab=pb}
C {lab_pin.sym} 2300 -770 0 0 {name=l81 lab=vss}
C {capa.sym} 2400 -800 0 0 {name=Cw_pj m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 -830 0 0 {name=l82 lab=pj}
C {lab_pin.sym} 2400 -770 0 0 {name=l83 lab=vss}
C {capa.sym} 2500 -800 0 0 {name=Cw_vg m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -830 0 0 {name=l84 lab=vg}
C {lab_pin.sym} 2500 -770 0 0 {name=l85 lab=vss}
C {capa.sym} 2600 -800 0 0 {name=Cw_mid m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 -830 0 0 {name=l86 lab=mid}
C {lab_pin.sym} 2600 -770 0 0 {name=l87 lab=vss}
C {capa.sym} 2700 -800 0 0 {name=Cw_nd m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -830 0 0 {name=l88 lab=nd}
C {lab_pin.sym} 2700 -770 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=RS0 W=1.41 L=7.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l90 lab=t15}
C {lab_pin.sym} 2000 -270 0 0 {name=l91 lab=t14}
C {lab_pin.sym} 1980 -300 0 0 {name=l92 lab=vss}
T {t15-t14: 1942 ohm} 2000 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 -300 0 0 {name=RS1 W=1.41 L=5.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 -330 0 0 {name=l93 lab=t14}
C {lab_pin.sym} 2180 -270 0 0 {name=l94 lab=t13}
C {lab_pin.sym} 2160 -300 0 0 {name=l95 lab=vss}
T {t14-t13: 1587 ohm} 2180 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2360 -300 0 0 {name=RS2 W=1.41 L=4.62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2360 -330 0 0 {name=l96 lab=t13}
C {lab_pin.sym} 2360 -270 0 0 {name=l97 lab=t12}
C {lab_pin.sym} 2340 -300 0 0 {name=l98 lab=vss}
T {t13-t12: 1341 ohm} 2360 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2540 -300 0 0 {name=RS3 W=1.41 L=3.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2540 -330 0 0 {name=l99 lab=t12}
C {lab_pin.sym} 2540 -270 0 0 {name=l100 lab=t11}
C {lab_pin.sym} 2520 -300 0 0 {name=l101 lab=vss}
T {t12-t11: 1005 ohm} 2540 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2720 -300 0 0 {name=RS4 W=1.41 L=2.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -330 0 0 {name=l102 lab=t11}
C {lab_pin.sym} 2720 -270 0 0 {name=l103 lab=t10}
C {lab_pin.sym} 2700 -300 0 0 {name=l104 lab=vss}
T {t11-t10: 872 ohm} 2720 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -300 0 0 {name=RS5 W=1.41 L=2.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -330 0 0 {name=l105 lab=t10}
C {lab_pin.sym} 2900 -270 0 0 {name=l106 lab=t9}
C {lab_pin.sym} 2880 -300 0 0 {name=l107 lab=vss}
T {t10-t9: 900 ohm} 2900 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3080 -300 0 0 {name=RS6 W=1.41 L=2.04 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 -330 0 0 {name=l108 lab=t9}
C {lab_pin.sym} 3080 -270 0 0 {name=l109 lab=t8}
C {lab_pin.sym} 3060 -300 0 0 {name=l110 lab=vss}
T {t9-t8: 746 ohm} 3080 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3260 -300 0 0 {name=RS7 W=1.41 L=1.47 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3260 -330 0 0 {name=l111 lab=t8}
C {lab_pin.sym} 3260 -270 0 0 {name=l112 lab=t7}
C {lab_pin.sym} 3240 -300 0 0 {name=l113 lab=vss}
T {t8-t7: 614 ohm} 3260 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3440 -300 0 0 {name=RS8 W=1.41 L=1.00 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3440 -330 0 0 {name=l114 lab=t7}
C {lab_pin.sym} 3440 -270 0 0 {name=l115 lab=t6}
C {lab_pin.sym} 3420 -300 0 0 {name=l116 lab=vss}
T {t7-t6: 505 ohm} 3440 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3620 -300 0 0 {name=RS9_0 W=1.41 L=2.39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3620 -330 0 0 {name=l117 lab=t6}
C {lab_pin.sym} 3620 -270 0 0 {name=l118 lab=t5}
C {lab_pin.sym} 3600 -300 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3740 -300 0 0 {name=RS9_1 W=1.41 L=2.39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3740 -330 0 0 {name=l120 lab=t6}
C {lab_pin.sym} 3740 -270 0 0 {name=l121 lab=t5}
C {lab_pin.sym} 3720 -300 0 0 {name=l122 lab=vss}
T {t6-t5: 414 ohm, 2 in parallel} 3620 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3920 -300 0 0 {name=RS10_0 W=1.41 L=1.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3920 -330 0 0 {name=l123 lab=t5}
C {lab_pin.sym} 3920 -270 0 0 {name=l124 lab=t4}
C {lab_pin.sym} 3900 -300 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4040 -300 0 0 {name=RS10_1 W=1.41 L=1.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4040 -330 0 0 {name=l126 lab=t5}
C {lab_pin.sym} 4040 -270 0 0 {name=l127 lab=t4}
C {lab_pin.sym} 4020 -300 0 0 {name=l128 lab=vss}
T {t5-t4: 335 ohm, 2 in parallel} 3920 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4220 -300 0 0 {name=RS11_0 W=1.41 L=1.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4220 -330 0 0 {name=l129 lab=t4}
C {lab_pin.sym} 4220 -270 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 4200 -300 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4340 -300 0 0 {name=RS11_1 W=1.41 L=1.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4340 -330 0 0 {name=l132 lab=t4}
C {lab_pin.sym} 4340 -270 0 0 {name=l133 lab=t3}
C {lab_pin.sym} 4320 -300 0 0 {name=l134 lab=vss}
T {t4-t3: 270 ohm, 2 in parallel} 4220 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4520 -300 0 0 {name=RS12_0 W=1.41 L=1.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4520 -330 0 0 {name=l135 lab=t3}
C {lab_pin.sym} 4520 -270 0 0 {name=l136 lab=t2}
C {lab_pin.sym} 4500 -300 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4640 -300 0 0 {name=RS12_1 W=1.41 L=1.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4640 -330 0 0 {name=l138 lab=t3}
C {lab_pin.sym} 4640 -270 0 0 {name=l139 lab=t2}
C {lab_pin.sym} 4620 -300 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4760 -300 0 0 {name=RS12_2 W=1.41 L=1.65 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4760 -330 0 0 {name=l141 lab=t3}
C {lab_pin.sym} 4760 -270 0 0 {name=l142 lab=t2}
C {lab_pin.sym} 4740 -300 0 0 {name=l143 lab=vss}
T {t3-t2: 218 ohm, 3 in parallel} 4520 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4940 -300 0 0 {name=RS13_0 W=1.41 L=1.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4940 -330 0 0 {name=l144 lab=t2}
C {lab_pin.sym} 4940 -270 0 0 {name=l145 lab=t1}
C {lab_pin.sym} 4920 -300 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5060 -300 0 0 {name=RS13_1 W=1.41 L=1.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5060 -330 0 0 {name=l147 lab=t2}
C {lab_pin.sym} 5060 -270 0 0 {name=l148 lab=t1}
C {lab_pin.sym} 5040 -300 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5180 -300 0 0 {name=RS13_2 W=1.41 L=1.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5180 -330 0 0 {name=l150 lab=t2}
C {lab_pin.sym} 5180 -270 0 0 {name=l151 lab=t1}
C {lab_pin.sym} 5160 -300 0 0 {name=l152 lab=vss}
T {t2-t1: 175 ohm, 3 in parallel} 4940 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 5360 -300 0 0 {name=RS14_0 W=1.41 L=1.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5360 -330 0 0 {name=l153 lab=t1}
C {lab_pin.sym} 5360 -270 0 0 {name=l154 lab=t0}
C {lab_pin.sym} 5340 -300 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5480 -300 0 0 {name=RS14_1 W=1.41 L=1.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5480 -330 0 0 {name=l156 lab=t1}
C {lab_pin.sym} 5480 -270 0 0 {name=l157 lab=t0}
C {lab_pin.sym} 5460 -300 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5600 -300 0 0 {name=RS14_2 W=1.41 L=1.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -330 0 0 {name=l159 lab=t1}
C {lab_pin.sym} 5600 -270 0 0 {name=l160 lab=t0}
C {lab_pin.sym} 5580 -300 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5720 -300 0 0 {name=RS14_3 W=1.41 L=1.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5720 -330 0 0 {name=l162 lab=t1}
C {lab_pin.sym} 5720 -270 0 0 {name=l163 lab=t0}
C {lab_pin.sym} 5700 -300 0 0 {name=l164 lab=vss}
T {t1-t0: 140 ohm, 4 in parallel} 5360 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 5900 -300 0 0 {name=RS15 W=1.41 L=1.23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5900 -330 0 0 {name=l165 lab=t0}
C {lab_pin.sym} 5900 -270 0 0 {name=l166 lab=vrep}
C {lab_pin.sym} 5880 -300 0 0 {name=l167 lab=vss}
T {t0-vrep: 558 ohm} 5900 -240 0 0 0.15 0.15 {}
T {Asleep (ten low): vbt is at vss, every sink is off; MQ1-MQ3 hold the PMOS gates w, pb and pj at vdd, so the mirrors into Rref, the string and MND carry no current; MQ4 holds y at vdd, near its operating point (about vdd - 0.5 V), since J would take a microsecond to lift it there from a low start; MQ5 holds vg at vss, so MA passes nothing from y into Rref.} -600 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MQ1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l_MQ1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l_MQ1_G sig_type=std_logic lab=ten}
C {lab_pin.sym} 20 330 0 1 {name=l_MQ1_D sig_type=std_logic lab=w}
C {lab_pin.sym} 20 300 0 1 {name=l_MQ1_B sig_type=std_logic lab=vdd}
T {holds w (MP0, MP1, MP2) at vdd while asleep} 70 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MQ2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 1 {name=l_MQ2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l_MQ2_G sig_type=std_logic lab=ten}
C {lab_pin.sym} 620 330 0 1 {name=l_MQ2_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 300 0 1 {name=l_MQ2_B sig_type=std_logic lab=vdd}
T {holds pb (MPI) at vdd} 670 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MQ3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l_MQ3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l_MQ3_G sig_type=std_logic lab=ten}
C {lab_pin.sym} 1220 330 0 1 {name=l_MQ3_D sig_type=std_logic lab=pj}
C {lab_pin.sym} 1220 300 0 1 {name=l_MQ3_B sig_type=std_logic lab=vdd}
T {holds pj (MPJ) at vdd} 1270 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MQ4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 1 {name=l_MQ4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l_MQ4_G sig_type=std_logic lab=ten}
C {lab_pin.sym} 1820 330 0 1 {name=l_MQ4_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1820 300 0 1 {name=l_MQ4_B sig_type=std_logic lab=vdd}
T {holds y (the loop's dominant pole, CY) at vdd while asleep} 1870 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MQ5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l_MQ5_D sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 600 0 0 {name=l_MQ5_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 20 630 0 1 {name=l_MQ5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_MQ5_B sig_type=std_logic lab=vss}
T {holds vg at vss while asleep: MPI is off, and without it vg, left at 2 Vgs by a test run, decayed through MD1-MD2's subthreshold current for microseconds, with MA passing 0.74 uA from y (held at vdd) into Rref 5 us after en fell (failure note 100)} 70 560 0 0 0.2 0.2 {}
