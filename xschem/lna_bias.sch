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
C {ipin.sym} 640 -160 0 0 {name=p_en lab=en}
C {ipin.sym} 760 -160 0 0 {name=p_test_en lab=test_en}
C {opin.sym} 880 -160 0 0 {name=p_ten lab=ten}
C {opin.sym} 1000 -160 0 0 {name=p_tenb lab=tenb}
C {opin.sym} 1120 -160 0 0 {name=p_wk lab=wk}
C {iopin.sym} 1240 -160 0 0 {name=p_vddt lab=vddt}
C {iopin.sym} 1360 -160 0 0 {name=p_xw lab=xw}
T {The bench's 100 uA flows from VDD into ibias and, through MPen, into ib; ib settles at vbc (about 1.2 V typical).} -200 -220 0 0 0.25 0.25 {}
T {MNR and MNRc set M1's and M2's current density (15 uA/um) at their own drain voltage.} -200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rc W=0.69 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_Rc_P sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 30 0 0 {name=l_Rc_M sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l_Rc_B sig_type=std_logic lab=vss}
T {Rc 3.5 kohm: vbc = vbn + 0.35 V, so M1, M2 and M2r see VDS of about 0.3 V and M2c keeps 0.25 V at ss_cold (out 0.57 V)} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNRc W=6.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l_MNRc_D sig_type=std_logic lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l_MNRc_G sig_type=std_logic lab=ib}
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
C {lab_pin.sym} 700 230 0 0 {name=l_Rbc_P sig_type=std_logic lab=ib}
C {lab_pin.sym} 700 290 0 0 {name=l_Rbc_M sig_type=std_logic lab=vbc}
C {lab_pin.sym} 680 260 0 0 {name=l_Rbc_B sig_type=std_logic lab=vss}
T {Rbc 40 kohm with Cbc 2 pF: 2 MHz} 770 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 260 0 0 {name=Cbc W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 230 0 0 {name=l_Cbc_c0 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1400 290 0 0 {name=l_Cbc_c1 sig_type=std_logic lab=vss}
T {Cbc 2 pF} 1470 220 0 0 0.2 0.2 {}
T {Test-path bias, on the test path's supply vddt: MNt copies the reference at about 20 uA into the PMOS mirror MPt; its copies give 20 uA each to the vbt and vbd diodes (60 uA in all, so the biases come up fast at the start of a search).} -200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNt W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 230 0 1 {name=l_MNt_D sig_type=std_logic lab=ptd}
C {lab_pin.sym} 2080 260 0 0 {name=l_MNt_G sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 290 0 1 {name=l_MNt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l_MNt_B sig_type=std_logic lab=vss}
T {MNt: 1/5 of MNR's width, about 20 uA (0.65 um lost a third of its current to narrow-width effects at ss_cold)} 2170 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPt W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l_MPt_S sig_type=std_logic lab=vddt}
C {lab_pin.sym} 20 550 0 1 {name=l_MPt_D sig_type=std_logic lab=pt}
C {lab_pin.sym} -20 520 0 0 {name=l_MPt_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 520 0 1 {name=l_MPt_B sig_type=std_logic lab=vddt}
T {MPt: PMOS diode of the test-path mirror, 1:1 to its copies; L 1 for matching} 70 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=MPt1 W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 490 0 1 {name=l_MPt1_S sig_type=std_logic lab=vddt}
C {lab_pin.sym} 720 550 0 1 {name=l_MPt1_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 680 520 0 0 {name=l_MPt1_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 720 520 0 1 {name=l_MPt1_B sig_type=std_logic lab=vddt}
T {MPt1: four copies of the first cut's W1/L1 (so vbt and vbd keep the first cut's values exactly), 20 uA into the vbt diode: vbt (about 4 pF with the sinks' gates) comes up in about 150 ns when the test path wakes} 770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MNvbt W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 490 0 1 {name=l_MNvbt_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 520 0 0 {name=l_MNvbt_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1420 550 0 1 {name=l_MNvbt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l_MNvbt_B sig_type=std_logic lab=vss}
T {MNvbt: four contract devices (W 2 L 2 at 5 uA each) in parallel: every test-path sink copies the density of one} 1470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MPt2 W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 490 0 1 {name=l_MPt2_S sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2120 550 0 1 {name=l_MPt2_D sig_type=std_logic lab=vbdr}
C {lab_pin.sym} 2080 520 0 0 {name=l_MPt2_G sig_type=std_logic lab=pt}
C {lab_pin.sym} 2120 520 0 1 {name=l_MPt2_B sig_type=std_logic lab=vddt}
T {MPt2: 20 uA into the vbd diodes (fast wake of the test path)} 2170 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNvbd W=16 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l_MNvbd_D sig_type=std_logic lab=vbdr}
C {lab_pin.sym} -20 780 0 0 {name=l_MNvbd_G sig_type=std_logic lab=vbdr}
C {lab_pin.sym} 20 810 0 1 {name=l_MNvbd_S sig_type=std_logic lab=vbdm}
C {lab_pin.sym} 20 780 0 1 {name=l_MNvbd_B sig_type=std_logic lab=vss}
T {MNvbd, MNvbd2: two stacked nfet diodes, four W16/L1 each at 20 uA (the density of one at 5 uA), vbd about 1.3 V (pkdet needs 1.25-1.4 V so vrep stays above 0.45 V at ss_cold)} 70 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=MNvbd2 W=16 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 750 0 1 {name=l_MNvbd2_D sig_type=std_logic lab=vbdm}
C {lab_pin.sym} 680 780 0 0 {name=l_MNvbd2_G sig_type=std_logic lab=vbdm}
C {lab_pin.sym} 720 810 0 1 {name=l_MNvbd2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 780 0 1 {name=l_MNvbd2_B sig_type=std_logic lab=vss}
T {MNvbd2: lower diode of the vbd stack} 770 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 780 0 0 {name=Rvbd W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 750 0 0 {name=l_Rvbd_P sig_type=std_logic lab=vbdr}
C {lab_pin.sym} 1400 810 0 0 {name=l_Rvbd_M sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1380 780 0 0 {name=l_Rvbd_B sig_type=std_logic lab=vss}
T {Rvbd 10 kohm with Cvbd 2 pF: 8 MHz, 20 ns to settle when the test path wakes; vbd's noise is common to the detector and its replica} 1470 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=Cvbd W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l_Cvbd_c0 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2100 810 0 0 {name=l_Cvbd_c1 sig_type=std_logic lab=vss}
T {Cvbd 2 pF} 2170 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=Cvbt W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l_Cvbt_c0 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 0 1070 0 0 {name=l_Cvbt_c1 sig_type=std_logic lab=vss}
T {Cvbt 2 pF: holds vbt against the sinks' gate kicks} 70 1000 0 0 0.2 0.2 {}
T {Modes. en low: off, every current stops (MPen isolates ibias, so the pin draws nothing from the chip's reference; ib, vbn, vbc are pulled to vss). en high and test_en low: mission, the test path asleep (ten low). Both high: test.} -200 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=MIen1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1310 0 1 {name=l_MIen1_D sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 1340 0 0 {name=l_MIen1_G sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1370 0 1 {name=l_MIen1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l_MIen1_B sig_type=std_logic lab=vss}
T {enb = not en; min size, static} 70 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=MIen2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 1 {name=l_MIen2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1260 0 0 {name=l_MIen2_G sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1290 0 1 {name=l_MIen2_D sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1260 0 1 {name=l_MIen2_B sig_type=std_logic lab=vdd}
T {its PMOS} 70 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1260 0 0 {name=MTn1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1230 0 1 {name=l_MTn1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1260 0 0 {name=l_MTn1_G sig_type=std_logic lab=en}
C {lab_pin.sym} 720 1290 0 1 {name=l_MTn1_D sig_type=std_logic lab=tenb}
C {lab_pin.sym} 720 1260 0 1 {name=l_MTn1_B sig_type=std_logic lab=vdd}
T {tenb = not (en and test_en): the test path runs only with the IP on} 770 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1260 0 0 {name=MTn2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1230 0 1 {name=l_MTn2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1260 0 0 {name=l_MTn2_G sig_type=std_logic lab=test_en}
C {lab_pin.sym} 1420 1290 0 1 {name=l_MTn2_D sig_type=std_logic lab=tenb}
C {lab_pin.sym} 1420 1260 0 1 {name=l_MTn2_B sig_type=std_logic lab=vdd}
T {NAND, parallel PMOS} 1470 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1340 0 0 {name=MTn3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1310 0 1 {name=l_MTn3_D sig_type=std_logic lab=tenb}
C {lab_pin.sym} 680 1340 0 0 {name=l_MTn3_G sig_type=std_logic lab=en}
C {lab_pin.sym} 720 1370 0 1 {name=l_MTn3_S sig_type=std_logic lab=tn}
C {lab_pin.sym} 720 1340 0 1 {name=l_MTn3_B sig_type=std_logic lab=vss}
T {NAND, series NMOS} 770 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1340 0 0 {name=MTn4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1310 0 1 {name=l_MTn4_D sig_type=std_logic lab=tn}
C {lab_pin.sym} 1380 1340 0 0 {name=l_MTn4_G sig_type=std_logic lab=test_en}
C {lab_pin.sym} 1420 1370 0 1 {name=l_MTn4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1340 0 1 {name=l_MTn4_B sig_type=std_logic lab=vss}
T {NAND, series NMOS} 1470 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1260 0 0 {name=MTi1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1230 0 1 {name=l_MTi1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1260 0 0 {name=l_MTi1_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 2120 1290 0 1 {name=l_MTi1_D sig_type=std_logic lab=ten}
C {lab_pin.sym} 2120 1260 0 1 {name=l_MTi1_B sig_type=std_logic lab=vdd}
T {ten: drives the test path switches of four cells (about 20 gates)} 2170 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1340 0 0 {name=MTi2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1310 0 1 {name=l_MTi2_D sig_type=std_logic lab=ten}
C {lab_pin.sym} 2080 1340 0 0 {name=l_MTi2_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 2120 1370 0 1 {name=l_MTi2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1340 0 1 {name=l_MTi2_B sig_type=std_logic lab=vss}
T {its NMOS} 2170 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPen W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l_MPen_S sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 1600 0 0 {name=l_MPen_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1630 0 1 {name=l_MPen_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1600 0 1 {name=l_MPen_B sig_type=std_logic lab=vdd}
T {MPen W20: 40 mV at 100 uA (ss_cold, its source near 1.3 V); off with en low, the ibias pin is open} 70 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MDib W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1570 0 1 {name=l_MDib_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 680 1600 0 0 {name=l_MDib_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 1630 0 1 {name=l_MDib_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1600 0 1 {name=l_MDib_B sig_type=std_logic lab=vss}
T {holds ib at vss while off (MNRc off)} 770 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MDbn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1570 0 1 {name=l_MDbn_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 1600 0 0 {name=l_MDbn_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1630 0 1 {name=l_MDbn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 1 {name=l_MDbn_B sig_type=std_logic lab=vss}
T {holds vbn, so x (Cin inner plate, through Rgb) and M2r at vss: M1, M2 off} 1470 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MDbc W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1570 0 1 {name=l_MDbc_D sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2080 1600 0 0 {name=l_MDbc_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 1630 0 1 {name=l_MDbc_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1600 0 1 {name=l_MDbc_B sig_type=std_logic lab=vss}
T {holds vbc: the cascodes off; lna_cancel opens its level shifter on vbc} 2170 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNts W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1870 0 1 {name=l_MNts_D sig_type=std_logic lab=pt}
C {lab_pin.sym} -20 1900 0 0 {name=l_MNts_G sig_type=std_logic lab=ten}
C {lab_pin.sym} 20 1930 0 1 {name=l_MNts_S sig_type=std_logic lab=ptd}
C {lab_pin.sym} 20 1900 0 1 {name=l_MNts_B sig_type=std_logic lab=vss}
T {test path switch in MNt drain (no degeneration): opens the 20 uA branch} 70 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1900 0 0 {name=MPpu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1870 0 1 {name=l_MPpu_S sig_type=std_logic lab=vddt}
C {lab_pin.sym} 680 1900 0 0 {name=l_MPpu_G sig_type=std_logic lab=ten}
C {lab_pin.sym} 720 1930 0 1 {name=l_MPpu_D sig_type=std_logic lab=pt}
C {lab_pin.sym} 720 1900 0 1 {name=l_MPpu_B sig_type=std_logic lab=vddt}
T {holds the PMOS mirror gate at vddt while asleep: MPt1, MPt2 off} 770 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1900 0 0 {name=MDbt W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1870 0 1 {name=l_MDbt_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 1900 0 0 {name=l_MDbt_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 1420 1930 0 1 {name=l_MDbt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1900 0 1 {name=l_MDbt_B sig_type=std_logic lab=vss}
T {holds vbt: every test-path sink off} 1470 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1900 0 0 {name=MDbd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1870 0 1 {name=l_MDbd_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2080 1900 0 0 {name=l_MDbd_G sig_type=std_logic lab=tenb}
C {lab_pin.sym} 2120 1930 0 1 {name=l_MDbd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1900 0 1 {name=l_MDbd_B sig_type=std_logic lab=vss}
T {holds vbd: the detector gates at vss (pkdet keeps its load on out)} 2170 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2260 0 0 {name=MPw W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2230 0 1 {name=l_MPw_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2260 0 0 {name=l_MPw_G sig_type=std_logic lab=en}
C {lab_pin.sym} 720 2290 0 1 {name=l_MPw_D sig_type=std_logic lab=d}
C {lab_pin.sym} 720 2260 0 1 {name=l_MPw_B sig_type=std_logic lab=vdd}
T {precharges Cw to vdd while off} 770 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2260 0 0 {name=MNw W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 2230 0 1 {name=l_MNw_D sig_type=std_logic lab=d}
C {lab_pin.sym} 1380 2260 0 0 {name=l_MNw_G sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 2290 0 1 {name=l_MNw_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2260 0 1 {name=l_MNw_B sig_type=std_logic lab=vss}
T {MNw W0.42/L2: about 0.5 uA once a has settled (a 1/200 copy of MNR): the pulse ends a fixed time after the reference has charged the bias network} 1470 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2260 0 0 {name=Cw W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 2230 0 0 {name=l_Cw_c0 sig_type=std_logic lab=d}
C {lab_pin.sym} 2100 2290 0 0 {name=l_Cw_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MWi1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2530 0 1 {name=l_MWi1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l_MWi1_G sig_type=std_logic lab=d}
C {lab_pin.sym} 20 2590 0 1 {name=l_MWi1_D sig_type=std_logic lab=db}
C {lab_pin.sym} 20 2560 0 1 {name=l_MWi1_B sig_type=std_logic lab=vdd}
T {db = not d; L 1 limits the crowbar current while d ramps} 70 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2560 0 0 {name=MWi2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2530 0 1 {name=l_MWi2_D sig_type=std_logic lab=db}
C {lab_pin.sym} 680 2560 0 0 {name=l_MWi2_G sig_type=std_logic lab=d}
C {lab_pin.sym} 720 2590 0 1 {name=l_MWi2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2560 0 1 {name=l_MWi2_B sig_type=std_logic lab=vss}
T {its NMOS} 770 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2560 0 0 {name=MWn1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 2530 0 1 {name=l_MWn1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 2560 0 0 {name=l_MWn1_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 2590 0 1 {name=l_MWn1_D sig_type=std_logic lab=wn}
C {lab_pin.sym} 1420 2560 0 1 {name=l_MWn1_B sig_type=std_logic lab=vdd}
T {wk = not (enb or db): high from en rising until d falls} 1470 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2560 0 0 {name=MWn2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2530 0 1 {name=l_MWn2_S sig_type=std_logic lab=wn}
C {lab_pin.sym} 2080 2560 0 0 {name=l_MWn2_G sig_type=std_logic lab=db}
C {lab_pin.sym} 2120 2590 0 1 {name=l_MWn2_D sig_type=std_logic lab=wk}
C {lab_pin.sym} 2120 2560 0 1 {name=l_MWn2_B sig_type=std_logic lab=vdd}
T {NOR, series PMOS} 2170 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MWn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2830 0 1 {name=l_MWn3_D sig_type=std_logic lab=wk}
C {lab_pin.sym} -20 2860 0 0 {name=l_MWn3_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2890 0 1 {name=l_MWn3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l_MWn3_B sig_type=std_logic lab=vss}
T {NOR, parallel NMOS} 70 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2860 0 0 {name=MWn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2830 0 1 {name=l_MWn4_D sig_type=std_logic lab=wk}
C {lab_pin.sym} 680 2860 0 0 {name=l_MWn4_G sig_type=std_logic lab=db}
C {lab_pin.sym} 720 2890 0 1 {name=l_MWn4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2860 0 1 {name=l_MWn4_B sig_type=std_logic lab=vss}
T {NOR, parallel NMOS} 770 2820 0 0 0.2 0.2 {}
T {Wake (en rising): while wk is high (about 1 us) a buffer copies the reference node a onto x (port xw, joined to x at lna level) through MS2, and lna_cancel's transmission gate ties vbn to x, so Cin, Cf (Miller-multiplied as M1 turns on: some 190 pF in all at ss_cold) and Cbn charge from a 400 uA tail instead of through Rbn and Rgb (40 + 20 kohm: several us) or from the 100 uA reference (a alone settled over 2.5 us with them tied to it, failure note 99). a itself carries no load but gates, so it settles in tens of ns. wk ends when Cw, precharged while off, has been discharged by MNw, a 1/200 copy of the settled reference.} -200 2180 0 0 0.25 0.25 {}
T {Cw 1.5 pF: wk lasts 0.86-1.16 us over the five corners (a scratch transient of lna with the extracted stages and no tone, 2026-12-25); the buffer has x within 2 mV of its final value by 0.8 us at every corner} 2170 2220 0 0 0.2 0.2 {}
T {Wake buffer: a 5T OTA, cascoded, as a unity follower from a to z, on only while wk is high. Its systematic offset comes from the VDS of its devices: the cascodes hold both input devices' drains alike, and the loads are long (L 2), so that x ends within 1.3 mV of its final value at every corner (up to 3 mV with L 1 loads, up to 8 mV without the cascodes: failure note 99). Off while wk is low: the tail switch open, od held at vdd, z left to MS2's off leakage.} -200 3180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3260 0 0 {name=MOt W=26 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3230 0 1 {name=l_MOt_D sig_type=std_logic lab=ot}
C {lab_pin.sym} -20 3260 0 0 {name=l_MOt_G sig_type=std_logic lab=a}
C {lab_pin.sym} 20 3290 0 1 {name=l_MOt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3260 0 1 {name=l_MOt_B sig_type=std_logic lab=vss}
T {tail: a copy of MNR four times as wide, 400 uA once a has settled} 70 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3260 0 0 {name=MOs W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 3230 0 1 {name=l_MOs_D sig_type=std_logic lab=os}
C {lab_pin.sym} 680 3260 0 0 {name=l_MOs_G sig_type=std_logic lab=wk}
C {lab_pin.sym} 720 3290 0 1 {name=l_MOs_S sig_type=std_logic lab=ot}
C {lab_pin.sym} 720 3260 0 1 {name=l_MOs_B sig_type=std_logic lab=vss}
T {tail switch: on while wk is high (20 mV at 400 uA)} 770 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3260 0 0 {name=MOa W=80 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 3230 0 1 {name=l_MOa_D sig_type=std_logic lab=c1}
C {lab_pin.sym} 1380 3260 0 0 {name=l_MOa_G sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 3290 0 1 {name=l_MOa_S sig_type=std_logic lab=os}
C {lab_pin.sym} 1420 3260 0 1 {name=l_MOa_B sig_type=std_logic lab=vss}
T {input (+) at a; lvt and W80/L0.5 (moderate inversion, gm about 4 mS): the tail keeps 0.1 V or more at ss_cold, where a is 0.87 V} 1470 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3260 0 0 {name=MOb W=80 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3230 0 1 {name=l_MOb_D sig_type=std_logic lab=c2}
C {lab_pin.sym} 2080 3260 0 0 {name=l_MOb_G sig_type=std_logic lab=z}
C {lab_pin.sym} 2120 3290 0 1 {name=l_MOb_S sig_type=std_logic lab=os}
C {lab_pin.sym} 2120 3260 0 1 {name=l_MOb_B sig_type=std_logic lab=vss}
T {input (-) at z, the output: unity feedback} 2170 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3560 0 0 {name=MOca W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3530 0 1 {name=l_MOca_D sig_type=std_logic lab=od}
C {lab_pin.sym} -20 3560 0 0 {name=l_MOca_G sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 3590 0 1 {name=l_MOca_S sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 3560 0 1 {name=l_MOca_B sig_type=std_logic lab=vss}
T {cascode at vbc (a + 0.3-0.4 V): both inputs see the same VDS; W20, so that its gate charge kicks vbc by about 10 mV when wk ends (13-29 mV with W80), gone within 0.3 us through Rbc} 70 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3560 0 0 {name=MOcb W=20 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 3530 0 1 {name=l_MOcb_D sig_type=std_logic lab=z}
C {lab_pin.sym} 680 3560 0 0 {name=l_MOcb_G sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 3590 0 1 {name=l_MOcb_S sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 3560 0 1 {name=l_MOcb_B sig_type=std_logic lab=vss}
T {cascode of the output side} 770 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3560 0 0 {name=MOpu W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 3530 0 1 {name=l_MOpu_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 3560 0 0 {name=l_MOpu_G sig_type=std_logic lab=wk}
C {lab_pin.sym} 1420 3590 0 1 {name=l_MOpu_D sig_type=std_logic lab=od}
C {lab_pin.sym} 1420 3560 0 1 {name=l_MOpu_B sig_type=std_logic lab=vdd}
T {holds od at vdd while wk is low: the loads off} 1470 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3860 0 0 {name=MOpd W=200 L=2 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3830 0 1 {name=l_MOpd_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3860 0 0 {name=l_MOpd_G sig_type=std_logic lab=od}
C {lab_pin.sym} 20 3890 0 1 {name=l_MOpd_D sig_type=std_logic lab=od}
C {lab_pin.sym} 20 3860 0 1 {name=l_MOpd_B sig_type=std_logic lab=vdd}
T {load diode: lvt, W200/L2, VSG under 0.9 V at ss_cold (1.62 V) with 200 uA; L 2 for a small output conductance} 70 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3860 0 0 {name=MOpo W=200 L=2 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 3830 0 1 {name=l_MOpo_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3860 0 0 {name=l_MOpo_G sig_type=std_logic lab=od}
C {lab_pin.sym} 720 3890 0 1 {name=l_MOpo_D sig_type=std_logic lab=z}
C {lab_pin.sym} 720 3860 0 1 {name=l_MOpo_B sig_type=std_logic lab=vdd}
T {load mirror: sources the charging current into z} 770 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 3860 0 0 {name=MS2 W=16 L=0.5 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 3830 0 1 {name=l_MS2_D sig_type=std_logic lab=xw}
C {lab_pin.sym} 1380 3860 0 0 {name=l_MS2_G sig_type=std_logic lab=wk}
C {lab_pin.sym} 1420 3890 0 1 {name=l_MS2_S sig_type=std_logic lab=z}
C {lab_pin.sym} 1420 3860 0 1 {name=l_MS2_B sig_type=std_logic lab=vss}
T {z to x: native (Vt near 0), on at x 0.75-0.87 V from a 1.62 V gate where a thin-oxide switch is off at ss_cold; about 125 ohm, so x follows z within 25 ns against its 190 pF; off (VGS near -0.8 V) in operation} 1470 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3560 0 0 {name=MDx W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3530 0 1 {name=l_MDx_D sig_type=std_logic lab=xw}
C {lab_pin.sym} 2080 3560 0 0 {name=l_MDx_G sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 3590 0 1 {name=l_MDx_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3560 0 1 {name=l_MDx_B sig_type=std_logic lab=vss}
T {holds x (port xw) at vss while off: through Rgb alone x fell with a time constant near 1 us at ss_cold, and the charge of Cf (y at vdd) flowed from vdd, 1.19 uA 5 us after en fell (failure note 101); in operation its leakage into Rgb moves x by microvolts} 2170 3520 0 0 0.2 0.2 {}
