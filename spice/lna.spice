* lna: the two amplifier stages of Libnac with their bias and the peaking coil.
* Hand-written level above the xschem leaves lna_match, lna_cancel and lna_bias.
* Ports: rfin out ibias vdd vss, then vbd vbt, the test path's biases made in lna_bias
* (the architecture's table lists the first five; libnac needs the last two), then en and
* test_en (the modes), vddt (the test path's supply, for lna_bias's test-path mirror), and
* ten and tenb, the test path's enable made in lna_bias for the other test-path cells.
*
* Lpk is the lumped peaking coil, outside the drawn core (Magic extracts no inductance):
* an ideal inductor with its series resistor for Q 8 at the band top,
* Rpk = 2*pi*2.4 GHz*Lpk/8. 22 nH peaks RL against y's capacitance (Cf's bottom plate,
* M1c's drain, the y bus: 98.9 fF to vss in lna_match's extraction, with no capacitor of its
* own since the redraw of design review R12, plus Csf into M3's gate): the gain holds
* towards 2.4 GHz, and y's load stays small enough that the input impedance is not pulled
* off 50 ohm at the band top (S11 at the hot, high-resistance corner).
*
* Gate resistance (design review R4): the kit's MOS cards have none (rgatemod 0) and a
* C-only extraction adds none, so the drawn gates' poly resistance is put in here, in
* series with the port that reaches each gate. From layout/lna_cancel.tcl, with the kit's
* figures of sky130A.tech (gate poly 48.2 ohm/sq, poly contact 152 ohm, mcon 9.3 ohm):
* each finger is contacted at both ends by a poly bar with two contacts per finger end
* (152 || 177 = 82 ohm, plus a 24-ohm poly stub: 106 ohm an end, 53 ohm for both), so a
* finger of R_finger gives R_finger/12 + 53 ohm:
*   Rg2   M2: 70 fingers of 6.5 um, L 0.15: R_finger 2089 ohm, 174 + 53 = 227 ohm, 70 in
*         parallel 3.24 ohm, plus 0.35 ohm of metal1/metal2 bar fed from the west: 3.6 ohm.
*         Its noise is not cancelled (about +0.034 on F - 1 per ohm at 85 C).
*   Rg3   M3: 12 fingers of 2.5 um: (803/12 + 53)/12 = 10.0 ohm, plus 0.5 ohm of bar:
*         10.5 ohm, in series with Csf (M3's gate sees y only through Csf; Rsb's 20 kohm
*         is in parallel).
*   Rg2c  M2c: 40 fingers of 6.5 um: 227/40 = 5.7 ohm, plus 1.0 ohm of bar: 6.7 ohm, in
*         series with vbc (it also feeds M2rc, whose current is 35 times smaller).
* M1's gate resistance (about 8 ohm, layout/lna_match.tcl) is left out: its noise is
* cancelled with M1's channel noise.
*
* Wire loads between the two drawn cells. They abut, lna_cancel on lna_match's east edge
* with its bottom at y 112 um of lna_match's coordinates (lna_match spans y 60-211.2 since
* its Cin was stacked, design review R13), so that the x pins (lna_match metal5 at
* y 120.0, lna_cancel metal2 at 112 + 8.0) face each other: x takes a metal5-to-metal2
* via stack and 2 um of metal (Cw_xc 1 fF); y a 1.4 um metal3 jog and a via (Cw_yc
* 0.5 fF); vbc a 0.8 um metal1 jog (negligible, no load); vbn (lna_match 69.6, lna_cancel
* 115.0) a 45.4 um metal2 run beside the edge: 0.14 x 45.4 um at 17.5 aF/um2 and 91 um of
* edge at 37.8 aF/um (Magic's sky130 figures), Cw_vbnc 3.5 fF.
*
* I3, M3's drain current, flows through Vd3 (0 V) from vdd into lna_cancel's port d3, so
* the benches measure it as i(v.xdut.xlna.xstages.vd3) on the schematic and the extraction alike
* (design review R5).
* wk, lna_cancel's wake input (Mwk and Mwkp tie x to vbn while it is high, bypassing
* lna_match's Rgb), is a port of lna_stages; lna_bias makes the wake pulse after en rises.
* x is a port of lna_stages too: lna_bias's wake buffer (through MS2) joins it there.
*
* lna_stages: the two drawn stages as lna joins them, with the gate resistances, the wire
* loads between the cells, Vd3 and the coil; lna adds the bias. benches/stages.sp (signoff/core.toml) drives
* lna_stages alone with an ideal bias.
.subckt lna_stages rfin out vbn vbc wk vdd vss x
.param lpk_h=22n
xmatch rfin x y ld vbn vbc vss lna_match
Rg2 x xg2 3.6
Rg3 y yg3 10.5
Rg2c vbc vbcg 6.7
Cw_xc x vss 1f
Cw_yc y vss 0.5f
Cw_vbnc vbn vss 3.5f
xcancel xg2 yg3 out vbn vbcg vdd vss d3 wk lna_cancel
Vd3 vdd d3 0
Lpk vdd lx {lpk_h}
Rpk lx ld {2*3.14159265*2.4e9*lpk_h/8}
.ends lna_stages

.subckt lna rfin out ibias vdd vss vbd vbt en test_en vddt ten tenb
xstages rfin out vbn vbc wk vdd vss x lna_stages
xbias ibias vbn vbc vbd vbt vdd vss en test_en ten tenb wk vddt x lna_bias
* lna_bias's wake buffer reaches x (MS2, port xw) through a route from lna_match's x pin: 40 um of
* metal2 (0.14 x 40 um at 17.5 aF/um2 and 80 um of edge at 37.8 aF/um, Magic's figures), 3 fF
Cw_xw x vss 3f
.ends lna
