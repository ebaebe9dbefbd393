* A matched 6 dB resistive T pad ahead of rfin (design review R9): the tester's 50-ohm source
* at node src, through its own 50 ohm, then the pad, then rfin. A die whose 1 GHz gain is
* 18.5 dB at tt then shows the self-test 12.5 dB, the low end of the screening range.
* An input network for benches/selftest.sh (it replaces 'Rs src rfin 50' in both decks).
* T pad for Z0 = 50 ohm at K = 10^(6/20) = 1.9953: series arms Z0 (K - 1)/(K + 1) = 16.61 ohm,
* shunt arm 2 Z0 K/(K^2 - 1) = 66.93 ohm; it looks like 50 ohm from either side when the
* other side sees 50 ohm, so the source's available voltage falls by 6.00 dB to rfin's port.
Rs src pad6_a 50
Rpad6_1 pad6_a pad6_m 16.61
Rpad6_2 pad6_m 0 66.93
Rpad6_3 pad6_m rfin 16.61
