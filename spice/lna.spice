* lna: the two amplifier stages of Libnac with their bias and the peaking coil.
* Hand-written level above the xschem leaves lna_match, lna_cancel and lna_bias.
* Ports: rfin out ibias vdd vss, then vbd vbt, the test path's biases made in lna_bias
* (the architecture's table lists the first five; libnac needs the last two).
*
* Lpk is the lumped peaking coil, outside the drawn core (Magic extracts no inductance):
* an ideal inductor with its series resistor for Q 8 at the band top,
* Rpk = 2*pi*2.4 GHz*Lpk/8. Lpk peaks RL (200 ohm) against y's capacitance.
.subckt lna rfin out ibias vdd vss vbd vbt
.param lpk_h=12n
xmatch rfin x y ld vbn vbc vss lna_match
xcancel x y out vbn vbc vdd vss lna_cancel
xbias ibias vbn vbc vbd vbt vdd vss lna_bias
Lpk vdd lx {lpk_h}
Rpk lx ld {2*3.14159265*2.4e9*lpk_h/8}
.ends lna
