* The bench's 100 uA reference at ibias, switched with en as the chip's reference would be
* (issue 13, section 1), for the benches that take the IP through power-down: modes and
* selftest_wake. Included after the libnac instance; needs nets vdd, en and ibias.
* - While en is high: 100 uA from vdd into ibias, as the other benches' `Ibias vdd ibias 100u`.
* - While en is low: exactly 0 A, so the supply figures (every current from VDD, this one
*   included) count nothing of it; it ramps with en's own edge.
* - Its output is a PMOS mirror's: it cannot lift ibias above vdd. The current falls to 0
*   over the last 50 mV below vdd, so an IP that opens its ibias pin while the reference
*   ramps meets a node that stops at vdd, not a current source that forces it. Above 50 mV of
*   headroom it is exactly 100 uA (ibias sat at 1.16 V at tt, 0.64 V under vdd, in the modes
*   bench's first run); measure.modes checks that headroom in the windows it reads.
Bref vdd ibias I = 100u*min(max(v(en)/v(vdd), 0), 1)*min(max((v(vdd) - v(ibias))/50m, 0), 1)
