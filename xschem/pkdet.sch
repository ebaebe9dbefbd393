v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pkdet: source-follower peak detector (vpk) and its matched replica (vrep)} -400 -900 0 0 0.35 0.35 {}
T {vpk - vrep = rectified shift of a 4.5 uA follower in weak/moderate inversion: 27.9 mV at a 100 mV 1 GHz tone (tt), about 0.21 x vpk-vrep per dB.} -400 -850 0 0 0.2 0.2 {}
T {Both halves are identical (coupling cap, bias resistor, follower, sink, hold cap); only the detector cap sees out. No tone: vpk - vrep = 0.} -400 -825 0 0 0.2 0.2 {}
T {vbd: 1.30 V +-0.10 V (the comparator wants vrep >= 0.45 V); vbt: gate of a diode nfet W2/L2 at 5 uA. Supply current 9.0-9.2 uA.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p_out lab=out}
C {opin.sym} -400 -560 0 0 {name=p_vpk lab=vpk}
C {opin.sym} -400 -520 0 0 {name=p_vrep lab=vrep}
C {ipin.sym} -400 -480 0 0 {name=p_vbd lab=vbd}
C {ipin.sym} -400 -440 0 0 {name=p_vbt lab=vbt}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=g}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=out}
T {Cc 0.30 pF: divider Cc/(Cc+Cg) = 0.87 with Cg 45 fF; out sees 40 fF} 30 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -420 0 0 {name=R1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -450 0 0 {name=l3 lab=vbd}
C {lab_pin.sym} 150 -390 0 0 {name=l4 lab=g}
C {lab_pin.sym} 130 -420 0 0 {name=l5 lab=vss}
T {Rb 140 kohm: high-pass 3 MHz, gate DC = vbd (no gate current)} 180 -440 0 0 0.2 0.2 {}
C {capa.sym} 150 -220 0 0 {name=Cw_g m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 150 -250 0 0 {name=l6 lab=g}
C {lab_pin.sym} 150 -190 0 0 {name=l7 lab=vss}
T {wire load, removed at extraction} 180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M1 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l9 lab=vpk}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=g}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=vss}
T {follower W16/L0.5: near weak inversion at 4.5 uA (largest shift); WL 8 um2 sets sigma(VT) 1.3 mV against Cg 45 fF} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=vpk}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=vpk_s0}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vbt}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
T {sink: 2 series x 2 parallel unit W2/L2 at vbt = 4.5 uA, 4x the unit area halves its offset share} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=vpk_s0}
C {lab_pin.sym} 320 180 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=vbt}
C {lab_pin.sym} 320 150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l20 lab=vpk}
C {lab_pin.sym} 520 30 0 0 {name=l21 lab=vpk_s1}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 520 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 120 0 0 {name=l24 lab=vpk_s1}
C {lab_pin.sym} 520 180 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 480 150 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 520 150 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C3 W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l28 lab=vpk}
C {lab_pin.sym} 700 -70 0 0 {name=l29 lab=vss}
T {hold 6.1 pF: ripple under 1 mV pp at 1 GHz up to 21 dB; settles in 300 ns} 730 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l30 lab=gr}
C {lab_pin.sym} 1000 -270 0 0 {name=l31 lab=vss}
T {Cc 0.30 pF replica, to vss: same gate node as the detector} 1030 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -420 0 0 {name=R2 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 -450 0 0 {name=l32 lab=vbd}
C {lab_pin.sym} 1150 -390 0 0 {name=l33 lab=gr}
C {lab_pin.sym} 1130 -420 0 0 {name=l34 lab=vss}
T {Rb 140 kohm replica: high-pass 3 MHz, gate DC = vbd (no gate current)} 1180 -440 0 0 0.2 0.2 {}
C {capa.sym} 1150 -220 0 0 {name=Cw_gr m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 -250 0 0 {name=l35 lab=gr}
C {lab_pin.sym} 1150 -190 0 0 {name=l36 lab=vss}
T {wire load, removed at extraction} 1180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M2 W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l38 lab=vrep}
C {lab_pin.sym} 1280 -200 0 0 {name=l39 lab=gr}
C {lab_pin.sym} 1320 -200 0 0 {name=l40 lab=vss}
T {follower replica W16/L0.5: near weak inversion at 4.5 uA (largest shift); WL 8 um2 sets sigma(VT) 1.3 mV against Cg 45 fF} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M7 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 lab=vrep}
C {lab_pin.sym} 1320 30 0 0 {name=l42 lab=vrep_s0}
C {lab_pin.sym} 1280 0 0 0 {name=l43 lab=vbt}
C {lab_pin.sym} 1320 0 0 0 {name=l44 lab=vss}
T {sink: 2 series x 2 parallel unit W2/L2 at vbt = 4.5 uA, 4x the unit area halves its offset share} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 120 0 0 {name=l45 lab=vrep_s0}
C {lab_pin.sym} 1320 180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 150 0 0 {name=l47 lab=vbt}
C {lab_pin.sym} 1320 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M9 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=vrep}
C {lab_pin.sym} 1520 30 0 0 {name=l50 lab=vrep_s1}
C {lab_pin.sym} 1480 0 0 0 {name=l51 lab=vbt}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M10 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 120 0 0 {name=l53 lab=vrep_s1}
C {lab_pin.sym} 1520 180 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1480 150 0 0 {name=l55 lab=vbt}
C {lab_pin.sym} 1520 150 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=C4 W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l57 lab=vrep}
C {lab_pin.sym} 1700 -70 0 0 {name=l58 lab=vss}
T {hold 6.1 pF replica: ripple under 1 mV pp at 1 GHz up to 21 dB; settles in 300 ns} 1730 -120 0 0 0.2 0.2 {}
