* The two drawn cells with every device renamed as an extraction renames them (X0, X1,
* ...; M2 split into two instances, one per segment; Rbf and Rsb drawn as segments in series
* joined by unnamed nets), the schematic's nets kept; Rls's switch Msl (X13, on rls0) and the
* wake switch Mwk (X14, its drain on x, its gate wk) with them.
* Written for tests/test_shares.py: measure.shares must group them by their nets.
.subckt lna_match rfin x y ld vbn vbc vss
X0 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X1 m1d x vss vss sky130_fd_pr__nfet_01v8 ad=1 w=6.5 l=0.15
X2 y vbc m1d vss sky130_fd_pr__nfet_01v8 ad=1 w=6.5 l=0.15
X3 y ld vss sky130_fd_pr__res_high_po_5p73 l=2.25
X4 fx y sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X5 x fx vss sky130_fd_pr__res_high_po_5p73 l=4.1
X6 x vbn vss sky130_fd_pr__res_high_po_0p69 l=41.3
C0 x vss 1.2e-14
.ends
.subckt lna_cancel x y out vbn vbc vdd vss d3 wk
X0 m2d x vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
+ ad=1
X1 m2d x vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X2 out vbc m2d vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X3 d3 ys out out sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X4 ys vdd vss sky130_fd_pr__res_high_po_0p69 l=41.3
X5 m2rd vbn vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X6 out pgf sb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3
X7 vdd sb vss sky130_fd_pr__res_high_po_5p73 l=5.78
X8 pg net_12_3 vss sky130_fd_pr__res_high_po_0p69 l=14
X9 net_12_3 net_14_7 vss sky130_fd_pr__res_high_po_0p69 l=14
X10 net_14_7 pgf vss sky130_fd_pr__res_high_po_0p69 l=14
X11 ys net_20_1 vss sky130_fd_pr__res_high_po_0p69 l=14
X12 net_20_1 vdd vss sky130_fd_pr__res_high_po_0p69 l=14
X13 rls0 vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X14 x wk vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 out vss 8e-15
.ends
