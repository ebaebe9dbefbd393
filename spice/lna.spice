* lna: the two amplifier stages of Libnac with their bias and the peaking coil.
* Hand-written level above the xschem leaves lna_match, lna_cancel and lna_bias.
* Ports: rfin out ibias vdd vss, then vbd vbt, the test path's biases made in lna_bias
* (the architecture's table lists the first five; libnac needs the last two).
*
* Lpk is the lumped peaking coil, outside the drawn core (Magic extracts no inductance):
* an ideal inductor with its series resistor for Q 8 at the band top,
* Rpk = 2*pi*2.4 GHz*Lpk/8. 22 nH peaks RL against y's capacitance (Cy, Cf's bottom plate,
* M1c's drain) near 1.7 GHz: the gain stays flat to 2.4 GHz and, above the peak, y's
* capacitive load turns the input impedance inductive against x's capacitance (S11).
*
* Gate resistance (design review R4): the kit's MOS cards have none (rgatemod 0) and a
* C-only extraction adds none, so the drawn gates' poly resistance is put in here, in
* series with the port that reaches each gate:
*   Rg2   M2: 70 fingers of 6.5 um, L 0.15, contacted at both ends: per finger
*         48.2 ohm/sq * (6.5/0.15)/12 = 174 ohm distributed, plus one 152-ohm poly
*         contact at each end (76 ohm for both), 250 ohm a finger, 70 in parallel: 3.6 ohm.
*         Its noise is not cancelled (about +0.034 on F - 1 per ohm at 85 C).
*   Rg3   M3: 12 fingers of 2.5 um, both ends: (48.2*16.7/12 + 76)/12 = 11.9 ohm, in series
*         with Csf (M3's gate sees y only through Csf; Rsb's 20 kohm is in parallel).
*   Rg2c  M2c: 40 fingers of 6.5 um, both ends: 250/40 = 6.3 ohm, in series with vbc (it
*         also feeds M2rc, whose current is 1000 times smaller).
* M1's gate resistance is left out: its noise is cancelled with M1's channel noise.
*
* Wire loads between the two drawn cells (they abut, lna_match west of lna_cancel): x
* runs from lna_match's east edge to M2's gate, Cw_xc below; y, vbn and vbc cross the edge
* with their routes inside the cells (the extraction holds them).
*
* I3, M3's drain current, flows through Vd3 (0 V) from vdd into lna_cancel's port d3, so
* the benches measure it as i(v.xdut.xlna.xstages.vd3) on the schematic and the extraction alike
* (design review R5).
* lna_stages: the two drawn stages as lna joins them, with the gate resistances, the x wire
* load, Vd3 and the coil; lna adds the bias. benches/stages.sp (signoff/core.toml) drives
* lna_stages alone with an ideal bias.
.subckt lna_stages rfin out vbn vbc vdd vss
.param lpk_h=22n
xmatch rfin x y ld vbn vbc vss lna_match
Rg2 x xg2 3.6
Rg3 y yg3 11.9
Rg2c vbc vbcg 6.3
Cw_xc x vss 25f
xcancel xg2 yg3 out vbn vbcg vdd vss d3 lna_cancel
Vd3 vdd d3 0
Lpk vdd lx {lpk_h}
Rpk lx ld {2*3.14159265*2.4e9*lpk_h/8}
.ends lna_stages

.subckt lna rfin out ibias vdd vss vbd vbt
xstages rfin out vbn vbc vdd vss lna_stages
xbias ibias vbn vbc vbd vbt vdd vss lna_bias
.ends lna
