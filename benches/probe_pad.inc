* The production tester's probe on the bare die: its 50-ohm source straight onto the rfin pad,
* whose pad and ESD pair load rfin with 250 fF (the same allowance as the ac_pkg bench's pad,
* with no bond wire). An input network for benches/selftest.sh (it replaces 'Rs src rfin 50').
Rs src rfin 50
Cpad rfin 0 250f
