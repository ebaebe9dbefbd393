v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 200 0 0 {name=p_rfin lab=rfin}
C {iopin.sym} -300 -300 0 0 {name=p_x lab=x}
C {iopin.sym} 560 60 0 0 {name=p_y lab=y}
C {iopin.sym} 20 -120 0 0 {name=p_ld lab=ld}
C {ipin.sym} -440 520 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -160 150 0 0 {name=p_vbc lab=vbc}
C {iopin.sym} -560 460 0 0 {name=p_vss lab=vss}
T {lna_match: shunt-feedback common-source matching stage of the noise-cancelling LNA} -560 -460 0 0 0.4 0.4 {}
T {Rin = (Rf + R')/(1 + gm1 R') = 50 ohm, R' = RL with M1 cascoded: gm1 about 41 mS, RL 200 ohm, Rf 305 ohm.} -560 -420 0 0 0.25 0.25 {}
T {M1's channel noise is in phase at x and y while the signal is inverted between them; lna_cancel sums the two.} -560 -400 0 0 0.25 0.25 {}
T {No capacitor on y beyond Cf's plate: y's load sets the input conductance at 2.4 GHz (R12).} -560 -360 0 0 0.25 0.25 {}
T {Drawn in layout/lna_match.tcl; sign-off simulates its extraction (signoff/libnac.toml), so this schematic carries no wire loads (LVS compares devices only).} -560 -380 0 0 0.25 0.25 {}
N -560 200 -430 200 {lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 200 1 0 {name=Cin W=30 L=30 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_2.sym} -400 260 3 0 {name=Cin2 W=28 L=30 MF=8 model=cap_mim_m3_2 spiceprefix=X}
N -430 200 -430 260 {lab=rfin}
N -370 200 -370 260 {lab=x}
T {Cin 28 pF: cap_mim_m3_1, the specification's coupling device
(8 units, bottom plate c1 on rfin in metal3, top on x in metal4),
with cap_mim_m3_2 stacked over it in the same footprint and in
parallel (Cin2, bottom plate c1 on x in metal4, top on rfin in
metal5): half the metal3 plate per pF on rfin (S11 at 2.4 GHz,
R13); 28 pF keeps S11 and NF at 0.4 GHz. Cin2 is 28 um wide:
its edge 1.34 um clear of Cin's bottom-plate contact (cap2m.11)} -960 230 0 0 0.2 0.2 {}
N -370 200 -300 200 {lab=x}
N -300 -300 -300 -200 {lab=x}
N -300 -200 -300 200 {lab=x}
N -300 200 -300 300 {lab=x}
N -300 300 -20 300 {lab=x}
N -400 300 -300 300 {lab=x}
C {sky130_fd_pr/res_high_po.sym} -400 330 2 0 {name=Rgb W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 330 2 0 {name=l_Rgb_B sig_type=std_logic lab=vss}
T {Rgb 20 kohm: vbn to x, noise 0.3 % of the source's} -640 350 0 0 0.2 0.2 {}
N -400 360 -400 440 {lab=vbn}
N -400 440 -440 440 {lab=vbn}
N -440 440 -440 520 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=227.5 L=0.15 nf=35 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 300 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {M1: 35 fingers of 6.5 um, each a copy of lna_bias's MNR,
3.5 mA, gm1 41 mS for Rin = 50 ohm} 60 310 0 0 0.2 0.2 {}
N 20 180 20 270 {lab=m1d}
C {lab_wire.sym} 20 230 3 0 {name=l_m1d sig_type=std_logic lab=m1d}
N 20 330 20 460 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1c W=227.5 L=0.15 nf=35 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 150 0 1 {name=l_M1c_B sig_type=std_logic lab=vss}
T {M1c cascode: M1's Miller factor near 2,
R' = RL (DR5)} 60 160 0 0 0.2 0.2 {}
N -160 150 -20 150 {lab=vbc}
N 20 60 20 120 {lab=y}
N 20 30 20 60 {lab=y}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=RL W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 0 0 0 {name=l_RL_B sig_type=std_logic lab=vss}
T {RL 200 ohm: y at 0.95 V typical; peaked by the off-core coil on ld} 60 -10 0 0 0.2 0.2 {}
N 20 -120 20 -30 {lab=ld}
N 20 60 300 60 {lab=y}
N 300 60 560 60 {lab=y}
N 300 -200 300 60 {lab=y}
N 300 -200 180 -200 {lab=y}
C {sky130_fd_pr/cap_mim_m3_2.sym} 150 -200 3 0 {name=Cf W=30 L=30 MF=8 model=cap_mim_m3_2 spiceprefix=X}
T {Cf 15 pF (8 units): Rf's phase at 0.4 GHz; bottom plate (c1)
on y, off x (R3); cap_mim_m3_2, its metal4 plate: y's C costs
S11 at 2.4 GHz most, at 85 C with the poly high (R12)} 100 -280 0 0 0.2 0.2 {}
N 120 -200 -70 -200 {lab=fx}
C {lab_wire.sym} 30 -200 0 0 {name=l_fx sig_type=std_logic lab=fx}
C {sky130_fd_pr/res_high_po.sym} -100 -200 1 0 {name=Rf W=5.73 L=4.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -220 1 0 {name=l_Rf_B sig_type=std_logic lab=vss}
T {Rf 305 ohm: sets Rin with gm1 and the gain 2B Rf/Rs;
1 GHz gain at most 20 dB at ss_cold} -250 -280 0 0 0.2 0.2 {}
N -130 -200 -300 -200 {lab=x}
N -560 460 20 460 {lab=vss}
