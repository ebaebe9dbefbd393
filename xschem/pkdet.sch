v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pkdet: source-follower peak detector (vpk) and its matched replica (vrep)} -400 -900 0 0 0.35 0.35 {}
T {vpk - vrep = rectified shift of a 5.5 uA follower in weak inversion: about 12.8 mV for a 12 dB die and 40 mV for 18 dB at -27 dBm (tt), 0.2 x vpk-vrep per dB. Random offset (the pair and the sinks) sigma 1.0 mV: 0.40 dB at 12 dB (design review R9).} -400 -850 0 0 0.2 0.2 {}
T {Both halves are identical (coupling cap, bias resistor, follower, sink, hold cap); only the detector cap sees out. No tone: vpk - vrep = 0.} -400 -825 0 0 0.2 0.2 {}
T {vbd: 1.30 V +-0.10 V (the comparator wants vrep >= 0.45 V); vbt: gate of a diode nfet W2/L2 at 5 uA. Supply current about 11 uA.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p_out lab=out}
C {opin.sym} -400 -560 0 0 {name=p_vpk lab=vpk}
C {opin.sym} -400 -520 0 0 {name=p_vrep lab=vrep}
C {ipin.sym} -400 -480 0 0 {name=p_vbd lab=vbd}
C {ipin.sym} -400 -440 0 0 {name=p_vbt lab=vbt}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_tenb lab=tenb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=out}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=g}
T {Cc 1.15 pF, out on the top plate: divider Cc/(Cc+Cg) = 0.93 with Cg 76 fF; out sees about 70 fF, 40 fF more than a W16 follower (gain ripple at ff_hot_rh 1.80 to 1.97 dB, its row 2 dB)} 30 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -420 0 0 {name=R1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -450 0 0 {name=l3 lab=vbd}
C {lab_pin.sym} 150 -390 0 0 {name=l4 lab=g}
C {lab_pin.sym} 130 -420 0 0 {name=l5 lab=vss}
T {Rb 14 kohm: high-pass 10 MHz, gate DC = vbd; g settles in 20 ns, and a transient step of 20 ps no longer pumps g (a 140 kohm Rb read 5 mV high)} 180 -440 0 0 0.2 0.2 {}
C {capa.sym} 150 -220 0 0 {name=Cw_g m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 -250 0 0 {name=l6 lab=g}
C {lab_pin.sym} 150 -190 0 0 {name=l7 lab=vss}
T {wire load, removed at extraction} 180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M1 W=40 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l9 lab=vpk}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=g}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=vss}
T {follower W40/L0.5 (10 fingers): weak inversion at 5.5 uA; WL 20 um2, pair sigma 1.0 mV against 1.7 for W16; W64 (0.81 mV) loaded out past the ripple row, L 0.25 converts more but mismatches more (1.4 mV at W64)} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=vpk}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=vpk_s0}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vbt}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
T {sink: 2 series x 2 parallel unit W4/L4 at vbt = 5.5 uA, 16x the contract device area: its offset share about 0.3 mV} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=vpk_s0}
C {lab_pin.sym} 320 180 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=vbt}
C {lab_pin.sym} 320 150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l20 lab=vpk}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=vpk_s1}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 520 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M6 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 120 0 0 {name=l24 lab=vpk_s1}
C {lab_pin.sym} 520 180 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 480 150 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 520 150 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C3 W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l28 lab=vpk}
C {lab_pin.sym} 700 -70 0 0 {name=l29 lab=vss}
T {hold 6.1 pF: ripple under 1 mV pp at 1 GHz up to 21 dB} 730 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C2 W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1000 -270 0 0 {name=l31 lab=gr}
T {Cc 1.15 pF replica, top plate to vss: the same gate node (bottom plate) as the detector} 1030 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -420 0 0 {name=R2 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 -450 0 0 {name=l32 lab=vbd}
C {lab_pin.sym} 1150 -390 0 0 {name=l33 lab=gr}
C {lab_pin.sym} 1130 -420 0 0 {name=l34 lab=vss}
T {Rb 14 kohm replica: as the detector} 1180 -440 0 0 0.2 0.2 {}
C {capa.sym} 1150 -220 0 0 {name=Cw_gr m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 -250 0 0 {name=l35 lab=gr}
C {lab_pin.sym} 1150 -190 0 0 {name=l36 lab=vss}
T {wire load, removed at extraction} 1180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M2 W=40 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l38 lab=vrep}
C {lab_pin.sym} 1280 -200 0 0 {name=l39 lab=gr}
C {lab_pin.sym} 1320 -200 0 0 {name=l40 lab=vss}
T {follower replica W40/L0.5: the detector follower copied, to be drawn in common centroid with it} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M7 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 lab=vrep}
C {lab_pin.sym} 1320 30 0 0 {name=l42 lab=vrep_s0}
C {lab_pin.sym} 1280 0 0 0 {name=l43 lab=vbt}
C {lab_pin.sym} 1320 0 0 0 {name=l44 lab=vss}
T {sink: 2 series x 2 parallel unit W4/L4 at vbt = 5.5 uA, 16x the contract device area: its offset share about 0.3 mV} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M8 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 120 0 0 {name=l45 lab=vrep_s0}
C {lab_pin.sym} 1320 180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 150 0 0 {name=l47 lab=vbt}
C {lab_pin.sym} 1320 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M9 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=vrep}
C {lab_pin.sym} 1520 30 0 0 {name=l50 lab=vrep_s1}
C {lab_pin.sym} 1480 0 0 0 {name=l51 lab=vbt}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M10 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 120 0 0 {name=l53 lab=vrep_s1}
C {lab_pin.sym} 1520 180 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1480 150 0 0 {name=l55 lab=vbt}
C {lab_pin.sym} 1520 150 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=C4 W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l57 lab=vrep}
C {lab_pin.sym} 1700 -70 0 0 {name=l58 lab=vss}
T {hold 6.1 pF replica} 1730 -120 0 0 0.2 0.2 {}
T {Mission mode (tenb high): vbd and vbt at vss, so the followers and the sinks are off; the hold caps are held at vss; Cx keeps the detector's load on out as in test mode.} -400 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 420 0 1 {name=l_M11_D sig_type=std_logic lab=vpk}
C {lab_pin.sym} 280 450 0 0 {name=l_M11_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 320 480 0 1 {name=l_M11_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l_M11_B sig_type=std_logic lab=vss}
T {holds vpk at vss while asleep; L 1 for little leakage in test mode (pA against the 5.5 uA sink), matched by M12} 370 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 420 0 1 {name=l_M12_D sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1280 450 0 0 {name=l_M12_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 1320 480 0 1 {name=l_M12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l_M12_B sig_type=std_logic lab=vss}
T {the same on vrep} 1370 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 450 0 0 {name=Cx W=3.3 L=3.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 420 0 0 {name=l_Cx_c0 sig_type=std_logic lab=g}
C {lab_pin.sym} 700 480 0 0 {name=l_Cx_c1 sig_type=std_logic lab=gx}
T {Cx 3.3 x 3.3 um: with the follower off (gate at vss) out sees about 30 fF less (92 to 60 fF at tt); Cx to vss through M13 gives most of it back. Sized from the band rows in both modes at the five corners: they move by at most 0.047 dB (ff_cold, row band_shift 0.05 dB), and gain_ripple reads 1.991 dB at ff_hot_rh (stretch row 2 dB), with lna_bias's wake path on x. A larger Cx trades one for the other.} 770 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l_M13_D sig_type=std_logic lab=gx}
C {lab_pin.sym} 880 600 0 0 {name=l_M13_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 920 630 0 1 {name=l_M13_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l_M13_B sig_type=std_logic lab=vss}
T {switch of Cx: on while asleep (about 200 ohm, a small loss at 2.4 GHz); off in test mode, where its drain junction in series with Cx adds a few fF} 970 560 0 0 0.2 0.2 {}
