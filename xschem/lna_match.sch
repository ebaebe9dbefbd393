v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_match: shunt-feedback common-source matching stage of the noise-cancelling LNA} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -160 0 0 {name=p_rfin lab=rfin}
C {iopin.sym} -80 -160 0 0 {name=p_x lab=x}
C {iopin.sym} 40 -160 0 0 {name=p_y lab=y}
C {iopin.sym} 160 -160 0 0 {name=p_ld lab=ld}
C {ipin.sym} 280 -160 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} 400 -160 0 0 {name=p_vbc lab=vbc}
C {iopin.sym} 520 -160 0 0 {name=p_vss lab=vss}
T {Rin = (Rf + R')/(1 + gm1 R') = 50 ohm with R' = RL (cascoded M1): gm1 = 45 mS, RL = 200 ohm, Rf = 300 ohm.} -200 -220 0 0 0.25 0.25 {}
T {M1's channel noise is in phase at x and y; the signal is inverted between them (lna_cancel sums the two).} -200 -200 0 0 0.25 0.25 {}
T {Wire loads Cw_* stand for the routing until the stage is drawn and extracted.} -200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cin W=30 L=30 MF=13 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cin_c0 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l_Cin_c1 sig_type=std_logic lab=rfin}
T {Cin 25 pF: S11 -13.8 dB and NF +0.2 dB at 0.4 GHz (15 pF gave -10 dB); bottom plate on rfin, off the x node} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M1 W=227.5 L=0.15 nf=35 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l_M1_D sig_type=std_logic lab=m1d}
C {lab_pin.sym} 680 0 0 0 {name=l_M1_G sig_type=std_logic lab=x}
C {lab_pin.sym} 720 30 0 1 {name=l_M1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {M1: 35 fingers of 6.5 um, each a copy of lna_bias's MNR at 100 uA (lna_bias), 3.5 mA, gm1 = 45 mS for Rin = 50 ohm} 770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M1c W=227.5 L=0.15 nf=35 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l_M1c_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1380 0 0 0 {name=l_M1c_G sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1420 30 0 1 {name=l_M1c_S sig_type=std_logic lab=m1d}
C {lab_pin.sym} 1420 0 0 1 {name=l_M1c_B sig_type=std_logic lab=vss}
T {M1c cascode: holds M1's Miller factor near 2 and raises R' to RL (DR5)} 1470 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RL W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l_RL_P sig_type=std_logic lab=ld}
C {lab_pin.sym} 2100 30 0 0 {name=l_RL_M sig_type=std_logic lab=y}
C {lab_pin.sym} 2080 0 0 0 {name=l_RL_B sig_type=std_logic lab=vss}
T {RL 200 ohm: y at 1.06 V typical; wide for current density and matching} 2170 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=Rf W=5.73 L=4.01 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l_Rf_P sig_type=std_logic lab=y}
C {lab_pin.sym} 0 290 0 0 {name=l_Rf_M sig_type=std_logic lab=fx}
C {lab_pin.sym} -20 260 0 0 {name=l_Rf_B sig_type=std_logic lab=vss}
T {Rf 300 ohm: sets Rin with gm1 and the gain 2B Rf/Rs; 250 ohm left M2's and Rf's noise too high at ss_hot} 70 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 260 0 0 {name=Cf W=30 L=30 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 230 0 0 {name=l_Cf_c0 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 290 0 0 {name=l_Cf_c1 sig_type=std_logic lab=fx}
T {Cf 15 pF: Rf's phase at 0.4 GHz under 8 deg; top plate on x} 770 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 260 0 0 {name=Rgb W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 230 0 0 {name=l_Rgb_P sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 290 0 0 {name=l_Rgb_M sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 260 0 0 {name=l_Rgb_B sig_type=std_logic lab=vss}
T {Rgb 20 kohm: feeds vbn to x; its noise 0.3 % of the source's} 1470 220 0 0 0.2 0.2 {}
C {capa.sym} 2100 260 0 0 {name=Cw_x value=20f}
C {lab_pin.sym} 2100 230 0 0 {name=l_Cw_x_p sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 290 0 0 {name=l_Cw_x_m sig_type=std_logic lab=vss}
T {Cw_x wire load on x (budget 0.06 pF with the plates)} 2170 220 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cw_y value=15f}
C {lab_pin.sym} 0 490 0 0 {name=l_Cw_y_p sig_type=std_logic lab=y}
C {lab_pin.sym} 0 550 0 0 {name=l_Cw_y_m sig_type=std_logic lab=vss}
T {Cw_y wire load on y} 70 480 0 0 0.2 0.2 {}
C {capa.sym} 700 520 0 0 {name=Cw_rfin value=20f}
C {lab_pin.sym} 700 490 0 0 {name=l_Cw_rfin_p sig_type=std_logic lab=rfin}
C {lab_pin.sym} 700 550 0 0 {name=l_Cw_rfin_m sig_type=std_logic lab=vss}
T {Cw_rfin wire load on the input pad route} 770 480 0 0 0.2 0.2 {}
