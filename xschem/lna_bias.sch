v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: bias from the bench current for both LNA stages and the test path} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -160 0 0 {name=p_ibias lab=ibias}
C {opin.sym} -80 -160 0 0 {name=p_vbn lab=vbn}
C {opin.sym} 40 -160 0 0 {name=p_vbc lab=vbc}
C {opin.sym} 160 -160 0 0 {name=p_vbd lab=vbd}
C {opin.sym} 280 -160 0 0 {name=p_vbt lab=vbt}
C {iopin.sym} 400 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 520 -160 0 0 {name=p_vss lab=vss}
T {The bench's 100 uA flows from VDD into ibias; ibias settles at vbc (about 1.3 V typical).} -200 -220 0 0 0.25 0.25 {}
T {MNR and MNRc set M1's and M2's current density (15 uA/um) at their own drain voltage.} -200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rc W=0.69 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_Rc_P sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l_Rc_M sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l_Rc_B sig_type=std_logic lab=vss}
T {Rc 3.5 kohm: vbc = vbn + 0.35 V, so M1, M2 and M2r see VDS of about 0.3 V and M2c keeps 0.25 V at ss_cold (out 0.57 V)} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNRc W=6.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l_MNRc_D sig_type=std_logic lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l_MNRc_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 30 0 1 {name=l_MNRc_S sig_type=std_logic lab=b}
C {lab_pin.sym} 720 0 0 1 {name=l_MNRc_B sig_type=std_logic lab=vss}
T {MNRc: M1c's current density} 770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNR W=6.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l_MNR_D sig_type=std_logic lab=b}
C {lab_pin.sym} 1380 0 0 0 {name=l_MNR_G sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 30 0 1 {name=l_MNR_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l_MNR_B sig_type=std_logic lab=vss}
T {MNR: 100 uA in 6.5 um, 15 uA/um: M1 (225 um) 3.5 mA, M2 (400 um) 6.2 mA at gm/Id 12.6} 1470 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=Rbn W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l_Rbn_P sig_type=std_logic lab=a}
C {lab_pin.sym} 2100 30 0 0 {name=l_Rbn_M sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 0 0 0 {name=l_Rbn_B sig_type=std_logic lab=vss}
T {Rbn 40 kohm with Cbn 5 pF: 0.8 MHz, the reference noise stays out of band} 2170 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Cbn W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l_Cbn_c0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 290 0 0 {name=l_Cbn_c1 sig_type=std_logic lab=vss}
T {Cbn 5 pF} 70 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 260 0 0 {name=Rbc W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 230 0 0 {name=l_Rbc_P sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 290 0 0 {name=l_Rbc_M sig_type=std_logic lab=vbc}
C {lab_pin.sym} 680 260 0 0 {name=l_Rbc_B sig_type=std_logic lab=vss}
T {Rbc 40 kohm with Cbc 2 pF: 2 MHz} 770 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 260 0 0 {name=Cbc W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 230 0 0 {name=l_Cbc_c0 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 290 0 0 {name=l_Cbc_c1 sig_type=std_logic lab=vss}
T {Cbc 2 pF} 1470 220 0 0 0.2 0.2 {}
T {Test-path bias: MNt copies the reference at about 20 uA into the PMOS mirror MPt; its copies give 5 uA each to the vbt and vbd diodes.} -200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNt W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 230 0 1 {name=l_MNt_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 2080 260 0 0 {name=l_MNt_G sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 290 0 1 {name=l_MNt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l_MNt_B sig_type=std_logic lab=vss}
T {MNt: 1/5 of MNR's width, about 20 uA (0.65 um lost a third of its current to narrow-width effects at ss_cold)} 2170 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPt W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l_MPt_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l_MPt_D sig_type=std_logic lab=pt}
C {lab_pin.sym} -20 520 0 0 {name=l_MPt_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 520 0 1 {name=l_MPt_B sig_type=std_logic lab=vdd}
T {MPt: PMOS diode of the test-path mirror, 4:1 to its copies; L 1 for matching} 70 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=MPt1 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 490 0 1 {name=l_MPt1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 550 0 1 {name=l_MPt1_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 680 520 0 0 {name=l_MPt1_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 720 520 0 1 {name=l_MPt1_B sig_type=std_logic lab=vdd}
T {MPt1: 5 uA into the vbt diode} 770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MNvbt W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 490 0 1 {name=l_MNvbt_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 520 0 0 {name=l_MNvbt_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1420 550 0 1 {name=l_MNvbt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l_MNvbt_B sig_type=std_logic lab=vss}
T {MNvbt: the contract device, W 2 L 2 at 5 uA: every test-path sink copies it} 1470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPt2 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 490 0 1 {name=l_MPt2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l_MPt2_D sig_type=std_logic lab=vbdr}
C {lab_pin.sym} 2080 520 0 0 {name=l_MPt2_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 2120 520 0 1 {name=l_MPt2_B sig_type=std_logic lab=vdd}
T {MPt2: 5 uA into the vbd diode} 2170 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNvbd W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l_MNvbd_D sig_type=std_logic lab=vbdr}
C {lab_pin.sym} -20 780 0 0 {name=l_MNvbd_G sig_type=std_logic lab=vbdr}
C {lab_pin.sym} 20 810 0 1 {name=l_MNvbd_S sig_type=std_logic lab=vbdm}
C {lab_pin.sym} 20 780 0 1 {name=l_MNvbd_B sig_type=std_logic lab=vss}
T {MNvbd, MNvbd2: two stacked nfet diodes at 5 uA, vbd about 1.3 V (pkdet needs 1.25-1.4 V so vrep stays above 0.45 V at ss_cold)} 70 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=MNvbd2 W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 750 0 1 {name=l_MNvbd2_D sig_type=std_logic lab=vbdm}
C {lab_pin.sym} 680 780 0 0 {name=l_MNvbd2_G sig_type=std_logic lab=vbdm}
C {lab_pin.sym} 720 810 0 1 {name=l_MNvbd2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 780 0 1 {name=l_MNvbd2_B sig_type=std_logic lab=vss}
T {MNvbd2: lower diode of the vbd stack} 770 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 780 0 0 {name=Rvbd W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 750 0 0 {name=l_Rvbd_P sig_type=std_logic lab=vbdr}
C {lab_pin.sym} 1400 810 0 0 {name=l_Rvbd_M sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1380 780 0 0 {name=l_Rvbd_B sig_type=std_logic lab=vss}
T {Rvbd 40 kohm with Cvbd 2 pF: 2 MHz, the detector gates see a quiet bias} 1470 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=Cvbd W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l_Cvbd_c0 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2100 810 0 0 {name=l_Cvbd_c1 sig_type=std_logic lab=vss}
T {Cvbd 2 pF} 2170 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=Cvbt W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l_Cvbt_c0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 0 1070 0 0 {name=l_Cvbt_c1 sig_type=std_logic lab=vss}
T {Cvbt 2 pF: holds vbt against the sinks' gate kicks} 70 1000 0 0 0.2 0.2 {}
