v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cancel: noise-cancelling stage, CS M2 on x and stacked follower M3 from y, summed on out} -200 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -160 0 0 {name=p_x lab=x}
C {ipin.sym} -80 -160 0 0 {name=p_y lab=y}
C {iopin.sym} 40 -160 0 0 {name=p_out lab=out}
C {ipin.sym} 160 -160 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} 280 -160 0 0 {name=p_vbc lab=vbc}
C {iopin.sym} 400 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 520 -160 0 0 {name=p_vss lab=vss}
T {out = -(gm2/gm3') V(x) + (gm3/gm3') V(y); M1's noise cancels when gm3 = gm2 Rs/(Rs + Rf) = gm2/7.} -200 -220 0 0 0.25 0.25 {}
T {M2 carries I3 + bleed; the bleed mirror keeps I3 near 2.5 mA so M3's signal current stays small against it (DR1).} -200 -200 0 0 0.25 0.25 {}
T {Bleed gate low-passed (Rbf, Cbf: 1 MHz) so the mirror's reference noise stays out of band (DR2).} -200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=403 L=0.15 nf=62 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l_M2_D sig_type=std_logic lab=m2d}
C {lab_pin.sym} -20 0 0 0 {name=l_M2_G sig_type=std_logic lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l_M2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {M2: 62 fingers of 6.5 um (MNR copies), 6.2 mA, gm2 = 78 mS at gm/Id 12.6; its noise is F-1's largest share} 70 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2c W=260 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l_M2c_D sig_type=std_logic lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l_M2c_G sig_type=std_logic lab=vbc}
C {lab_pin.sym} 720 30 0 1 {name=l_M2c_S sig_type=std_logic lab=m2d}
C {lab_pin.sym} 720 0 0 1 {name=l_M2c_B sig_type=std_logic lab=vss}
T {M2c cascode: M2's Miller factor near 2 at x (DR5)} 770 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=Csf W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l_Csf_c0 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1400 30 0 0 {name=l_Csf_c1 sig_type=std_logic lab=y}
T {Csf 2 pF: couples y to M3's gate, corner 4 MHz with Rsb} 1470 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=Rsb W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l_Rsb_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l_Rsb_M sig_type=std_logic lab=ys}
C {lab_pin.sym} 2080 0 0 0 {name=l_Rsb_B sig_type=std_logic lab=vss}
T {Rsb 20 kohm: M3's gate at vdd; its noise is shunted by y through Csf} 2170 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M3 W=25 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l_M3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l_M3_G sig_type=std_logic lab=ys}
C {lab_pin.sym} 20 290 0 1 {name=l_M3_S sig_type=std_logic lab=out}
C {lab_pin.sym} 20 260 0 1 {name=l_M3_B sig_type=std_logic lab=out}
T {M3 lvt, own p-well, body = out (no body effect, B near 1): 2.4 mA, gm3 = 11 mS = gm2/7 by overdrive} 70 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=M2r W=13 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 230 0 1 {name=l_M2r_D sig_type=std_logic lab=m2rd}
C {lab_pin.sym} 680 260 0 0 {name=l_M2r_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 290 0 1 {name=l_M2r_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 260 0 1 {name=l_M2r_B sig_type=std_logic lab=vss}
T {M2r: 2 fingers of M2 (1:31), 0.2 mA, same gate bias as M2 through vbn} 770 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=M2rc W=13 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 230 0 1 {name=l_M2rc_D sig_type=std_logic lab=n}
C {lab_pin.sym} 1380 260 0 0 {name=l_M2rc_G sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1420 290 0 1 {name=l_M2rc_S sig_type=std_logic lab=m2rd}
C {lab_pin.sym} 1420 260 0 1 {name=l_M2rc_B sig_type=std_logic lab=vss}
T {M2rc: M2r's own cascode, so M2r sees M2's drain voltage} 1470 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=Mpr W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 230 0 1 {name=l_Mpr_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 290 0 1 {name=l_Mpr_D sig_type=std_logic lab=n}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mpr_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 2120 260 0 1 {name=l_Mpr_B sig_type=std_logic lab=vdd}
T {Mpr: bleed mirror reference, 0.2 mA} 2170 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mls W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l_Mls_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l_Mls_G sig_type=std_logic lab=n}
C {lab_pin.sym} 20 550 0 1 {name=l_Mls_S sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 520 0 1 {name=l_Mls_B sig_type=std_logic lab=vss}
T {Mls: follower from n to Mpr's gate, lets the bleed's VSG reach 1.4 V at ss_cold, 1.62 V with M2r cascoded} 70 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 520 0 0 {name=Rls W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 490 0 0 {name=l_Rls_P sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 550 0 0 {name=l_Rls_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 520 0 0 {name=l_Rls_B sig_type=std_logic lab=vss}
T {Rls 40 kohm: Mls's sink, about 12 uA} 770 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 520 0 0 {name=Rbf W=0.69 L=168.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 490 0 0 {name=l_Rbf_P sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 550 0 0 {name=l_Rbf_M sig_type=std_logic lab=pgf}
C {lab_pin.sym} 1380 520 0 0 {name=l_Rbf_B sig_type=std_logic lab=vss}
T {Rbf 80 kohm with Cbf 2 pF: 1 MHz low-pass on the bleed gate (DR2)} 1470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=Cbf W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l_Cbf_c0 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 2100 550 0 0 {name=l_Cbf_c1 sig_type=std_logic lab=vdd}
T {Cbf 2 pF to vdd: the bleed's VSG is held, supply ripple rides along} 2170 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mb W=60 L=0.15 nf=12 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l_Mb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l_Mb_D sig_type=std_logic lab=out}
C {lab_pin.sym} -20 780 0 0 {name=l_Mb_G sig_type=std_logic lab=pgf}
C {lab_pin.sym} 20 780 0 1 {name=l_Mb_B sig_type=std_logic lab=vdd}
T {Mb bleed: 3.4 mA = about 17 Mpr; narrow for its drain capacitance at out (DR6)} 70 740 0 0 0.2 0.2 {}
C {capa.sym} 700 780 0 0 {name=Cw_out value=15f}
C {lab_pin.sym} 700 750 0 0 {name=l_Cw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 700 810 0 0 {name=l_Cw_out_m sig_type=std_logic lab=vss}
T {Cw_out wire load on out (budget 0.03 pF)} 770 740 0 0 0.2 0.2 {}
C {capa.sym} 1400 780 0 0 {name=Cw_ys value=5f}
C {lab_pin.sym} 1400 750 0 0 {name=l_Cw_ys_p sig_type=std_logic lab=ys}
C {lab_pin.sym} 1400 810 0 0 {name=l_Cw_ys_m sig_type=std_logic lab=vss}
T {Cw_ys wire load on M3's gate} 1470 740 0 0 0.2 0.2 {}
