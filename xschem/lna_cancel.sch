v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 400 0 0 {name=p_x lab=x}
C {ipin.sym} -400 0 0 0 {name=p_y lab=y}
C {iopin.sym} 700 150 0 0 {name=p_out lab=out}
C {ipin.sym} -400 480 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -400 250 0 0 {name=p_vbc lab=vbc}
C {iopin.sym} -400 -420 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p_vss lab=vss}
C {iopin.sym} 220 -300 0 0 {name=p_d3 lab=d3}
C {ipin.sym} -400 640 0 0 {name=p_wk lab=wk}
T {lna_cancel: noise-cancelling stage, CS M2 on x and stacked follower M3 from y, summed on out} -400 -600 0 0 0.4 0.4 {}
T {out = (gm3 V(ys) - gm2 V(x))/(gm3 + Yload): M1's noise cancels when gm3 = gm2 Rs/(Rs + Rf), about gm2/7.} -400 -560 0 0 0.25 0.25 {}
T {M2 carries I3 + bleed; the bleed mirror keeps I3 near 3 mA so M3's signal current stays small against it (DR1).} -400 -540 0 0 0.25 0.25 {}
T {d3, M3's drain, is a port: the level above feeds it from vdd through a 0 V source that measures I3 (R5).} -400 -520 0 0 0.25 0.25 {}
T {wk: the wake pulse from lna_bias (high about 1 us after en rises); with en low lna_bias pulls vbn and vbc to vss, and Msl opens Rls's path.} -400 -480 0 0 0.25 0.25 {}
T {Drawn in layout/lna_cancel.tcl; sign-off simulates its extraction (signoff/libnac.toml), so this schematic carries no wire loads (LVS compares devices only).} -400 -500 0 0 0.25 0.25 {}
N -400 -420 130 -420 {lab=vdd}
N 130 -420 470 -420 {lab=vdd}
N 470 -420 1020 -420 {lab=vdd}
N 1020 -420 1220 -420 {lab=vdd}
N -400 560 20 560 {lab=vss}
N 20 560 1020 560 {lab=vss}
N 1020 560 1220 560 {lab=vss}
N -400 400 -20 400 {lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 W=455 L=0.15 nf=70 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 400 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {M2: 70 fingers of 6.5 um (MNR copies), 6.8 mA, gm2 78 mS;
its noise is F - 1's largest share (R2); gate contacted at both ends (R4)} 60 410 0 0 0.2 0.2 {}
N 20 430 20 560 {lab=vss}
N 20 280 20 370 {lab=m2d}
C {lab_wire.sym} 20 330 3 0 {name=l_m2d sig_type=std_logic lab=m2d}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2c W=260 L=0.15 nf=40 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l_M2c_B sig_type=std_logic lab=vss}
T {M2c cascode: M2's Miller factor near 2 at x (DR5);
40 fingers, its drain on out kept small (DR6)} 60 260 0 0 0.2 0.2 {}
N -400 250 -20 250 {lab=vbc}
N 20 150 20 220 {lab=out}
N 20 150 220 150 {lab=out}
N 220 150 470 150 {lab=out}
N 470 150 700 150 {lab=out}
N -400 0 20 0 {lab=y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 0 1 0 {name=Csf W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Csf 2 pF: y to M3's gate, 4 MHz with Rsb;
bottom plate (c1) on y} -140 30 0 0 0.2 0.2 {}
N 80 0 130 0 {lab=ys}
N 130 0 180 0 {lab=ys}
N 130 -120 130 0 {lab=ys}
C {lab_wire.sym} 155 0 0 0 {name=l_ys sig_type=std_logic lab=ys}
C {sky130_fd_pr/res_high_po.sym} 130 -150 0 0 {name=Rsb W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 110 -150 0 0 {name=l_Rsb_B sig_type=std_logic lab=vss}
T {Rsb 20 kohm: M3's gate at vdd} 0 -210 0 0 0.2 0.2 {}
N 130 -420 130 -180 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 W=30 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 0 0 1 {name=l_M3_B sig_type=std_logic lab=out}
T {M3 lvt, own p-well over deep n-well, body = out (B near 1):
12 fingers of 2.5 um, 3 mA, gm3 12.5 mS = gm2/7 by overdrive} 240 -90 0 0 0.2 0.2 {}
N 220 -300 220 -30 {lab=d3}
N 220 30 220 150 {lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=Mb W=180 L=0.3 nf=36 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 470 0 0 1 {name=l_Mb_B sig_type=std_logic lab=vdd}
T {Mb bleed: 36 units of Mpr's 5 um finger, L 0.3, 3.7 mA (18 Mpr);
degenerated, its noise 0.05 of F - 1 at ff_hot} 490 10 0 0 0.2 0.2 {}
N 380 0 430 0 {lab=pgf}
C {lab_pin.sym} 380 0 0 0 {name=l_Mb_G sig_type=std_logic lab=pgf}
N 470 30 470 150 {lab=out}
N 470 -120 470 -30 {lab=sb}
C {lab_wire.sym} 470 -75 3 0 {name=l_sb sig_type=std_logic lab=sb}
C {sky130_fd_pr/res_high_po.sym} 470 -150 2 0 {name=Rb W=5.73 L=5.78 model=res_high_po spiceprefix=X mult=9}
C {lab_pin.sym} 490 -150 2 0 {name=l_Rb_B sig_type=std_logic lab=vss}
T {Rb 44 ohm: nine 400 ohm units in parallel;
0.16 V: the bleed's noise current toward 4kT/Rb} 510 -190 0 0 0.2 0.2 {}
N 470 -420 470 -180 {lab=vdd}
T {Bleed mirror: M2r copies 2 fingers of M2, Mpr and Mb are 2 and 36 units with degeneration of the same resistor unit;
Mls shifts the reference's gate down so the bleed reaches its current at ss_cold; Rbf, Cbf keep its noise out of band (DR2)} 800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -330 2 0 {name=Rpr1 W=5.73 L=5.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -330 2 0 {name=l_Rpr1_B sig_type=std_logic lab=vss}
N 1020 -420 1020 -360 {lab=vdd}
N 1020 -300 1020 -230 {lab=spm}
C {lab_wire.sym} 1020 -265 3 0 {name=l_spm sig_type=std_logic lab=spm}
C {sky130_fd_pr/res_high_po.sym} 1020 -200 2 0 {name=Rpr2 W=5.73 L=5.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -200 2 0 {name=l_Rpr2_B sig_type=std_logic lab=vss}
T {Rpr 800 ohm: two units in series, 18 times Rb} 1060 -280 0 0 0.2 0.2 {}
N 1020 -170 1020 -120 {lab=spr}
C {lab_wire.sym} 1020 -145 3 0 {name=l_spr sig_type=std_logic lab=spr}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -90 0 0 {name=Mpr W=10 L=0.3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -90 0 1 {name=l_Mpr_B sig_type=std_logic lab=vdd}
T {Mpr: 2 units, 0.2 mA} 1060 -110 0 0 0.2 0.2 {}
N 940 -90 980 -90 {lab=pg}
C {lab_pin.sym} 940 -90 0 0 {name=l_Mpr_G sig_type=std_logic lab=pg}
N 1020 -60 1020 40 {lab=n}
N 1020 40 1020 70 {lab=n}
N 1020 40 1150 40 {lab=n}
N 1150 40 1150 -90 {lab=n}
N 1150 -90 1180 -90 {lab=n}
C {lab_wire.sym} 1085 40 0 0 {name=l_n sig_type=std_logic lab=n}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M2rc W=13 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 100 0 1 {name=l_M2rc_B sig_type=std_logic lab=vss}
N 940 100 980 100 {lab=vbc}
C {lab_pin.sym} 940 100 0 0 {name=l_M2rc_G sig_type=std_logic lab=vbc}
T {M2rc: M2r sees M2's drain voltage} 800 140 0 0 0.2 0.2 {}
N 1020 130 1020 220 {lab=m2rd}
C {lab_wire.sym} 1020 175 3 0 {name=l_m2rd sig_type=std_logic lab=m2rd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M2r W=13 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 250 0 1 {name=l_M2r_B sig_type=std_logic lab=vss}
N 940 250 980 250 {lab=vbn}
C {lab_pin.sym} 940 250 0 0 {name=l_M2r_G sig_type=std_logic lab=vbn}
T {M2r: 2 fingers of M2 (1:35), interdigitated with them} 800 290 0 0 0.2 0.2 {}
N 1020 280 1020 560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -90 0 0 {name=Mls W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -90 0 1 {name=l_Mls_B sig_type=std_logic lab=vss}
T {Mls: follower from n to the PMOS gates} 1250 -110 0 0 0.2 0.2 {}
N 1220 -420 1220 -120 {lab=vdd}
N 1220 -60 1220 40 {lab=pg}
N 1220 40 1220 70 {lab=pg}
N 1220 40 1350 40 {lab=pg}
N 1350 40 1350 70 {lab=pg}
C {lab_wire.sym} 1290 40 0 0 {name=l_pg sig_type=std_logic lab=pg}
C {sky130_fd_pr/res_high_po.sym} 1220 100 0 0 {name=Rls W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 100 0 0 {name=l_Rls_B sig_type=std_logic lab=vss}
T {Rls 40 kohm: Mls's sink, 12 uA} 1060 150 0 0 0.2 0.2 {}
N 1220 130 1220 180 {lab=rls0}
C {lab_wire.sym} 1220 155 3 0 {name=l_rls0 sig_type=std_logic lab=rls0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 210 0 0 {name=Msl W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 210 0 1 {name=l_Msl_B sig_type=std_logic lab=vss}
N 1140 210 1180 210 {lab=vbc}
C {lab_pin.sym} 1140 210 0 0 {name=l_Msl_G sig_type=std_logic lab=vbc}
T {Msl: Rls's switch to vss, gate vbc. Bias on (vbc 1.07-1.25 V): a few
hundred ohm against 40 kohm, pg moves under 0.2 mV; bias off (vbc 0):
open, so Mls draws nothing and pg rests near n - Vt (no DC path)} 1060 400 0 0 0.2 0.2 {}
N 1220 240 1220 560 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 100 0 0 {name=Rbf W=0.69 L=168.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1330 100 0 0 {name=l_Rbf_B sig_type=std_logic lab=vss}
T {Rbf 80 kohm with Cbf 2 pF: 1 MHz (DR2)} 1380 90 0 0 0.2 0.2 {}
N 1350 130 1350 180 {lab=pgf}
N 1350 180 1350 220 {lab=pgf}
C {lab_wire.sym} 1350 180 3 0 {name=l_pgf sig_type=std_logic lab=pgf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 250 0 0 {name=Cbf W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Cbf 2 pF to vdd: the bleed's VSG is held} 1380 240 0 0 0.2 0.2 {}
N 1350 280 1350 320 {lab=vdd}
C {lab_pin.sym} 1350 320 0 0 {name=l_Cbf_vdd sig_type=std_logic lab=vdd}
T {Wake switch: Mwk and Mwkp, a transmission gate from vbn to x, bypass lna_match's Rgb while wk is high} -400 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 780 0 0 {name=Mwk W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -180 720 -180 750 {lab=x}
C {lab_pin.sym} -180 720 0 0 {name=l_Mwk_D sig_type=std_logic lab=x}
N -180 810 -180 840 {lab=vbn}
C {lab_pin.sym} -180 840 0 0 {name=l_Mwk_S sig_type=std_logic lab=vbn}
N -260 780 -220 780 {lab=wk}
C {lab_pin.sym} -260 780 0 0 {name=l_Mwk_G sig_type=std_logic lab=wk}
C {lab_pin.sym} -180 780 0 1 {name=l_Mwk_B sig_type=std_logic lab=vss}
T {Mwk: from x at 0 V it charges x (Cin + Cf, 43 pF; about 150 pF
once M1 conducts, Cf's Miller factor) in tens of ns; near vbn its
VGS (vdd - vbn, 0.77 V at ss_cold) is under its Vth with the body
effect (0.95 V): there it is open. Off in operation (VGS -vbn);
x on the drain, one finger: about 1 fF on x} -400 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 780 0 0 {name=Mwkp W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 0 720 0 750 {lab=vbn}
C {lab_pin.sym} 0 720 0 0 {name=l_Mwkp_S sig_type=std_logic lab=vbn}
N 0 810 0 840 {lab=x}
C {lab_pin.sym} 0 840 0 0 {name=l_Mwkp_D sig_type=std_logic lab=x}
N -80 780 -40 780 {lab=wkb}
C {lab_pin.sym} -80 780 0 0 {name=l_Mwkp_G sig_type=std_logic lab=wkb}
C {lab_pin.sym} 0 780 0 1 {name=l_Mwkp_B sig_type=std_logic lab=vdd}
T {Mwkp lvt: finishes where Mwk stops, VSG = vbn with its gate at 0:
4.9 kohm at x = vbn at ss_cold (Mwk 0.4 Mohm there), 2.3 kohm at ff_hot.
Two fingers of 4 um, x on the shared middle strip: a few fF on x
(junction and overlap); off in operation (gate at vdd)} -40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=Mip W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 680 320 710 {lab=vdd}
C {lab_pin.sym} 320 680 0 0 {name=l_Mip_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 740 0 1 {name=l_Mip_B sig_type=std_logic lab=vdd}
N 320 770 320 800 {lab=wkb}
C {lab_wire.sym} 320 785 3 0 {name=l_wkb sig_type=std_logic lab=wkb}
C {sky130_fd_pr/nfet_01v8.sym} 300 830 0 0 {name=Min W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 860 320 890 {lab=vss}
C {lab_pin.sym} 320 890 0 0 {name=l_Min_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 830 0 1 {name=l_Min_B sig_type=std_logic lab=vss}
N 280 740 280 830 {lab=wk}
N 240 785 280 785 {lab=wk}
C {lab_pin.sym} 240 785 0 0 {name=l_inv_G sig_type=std_logic lab=wk}
T {Mip, Min: wkb = not wk, for Mwkp's gate;
no static current (wk is 0 or vdd)} 360 770 0 0 0.2 0.2 {}
