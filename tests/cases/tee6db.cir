* 6.0206 dB tee pad, matched to 50 ohm: |S21| = 1/2 exactly.
* With K = 1/|S21| = 2: series R = Z0 (K - 1)/(K + 1) = 50/3, shunt R = 2 Z0 K/(K^2 - 1) = 200/3.
.subckt tee6db a b
ra a m {50/3}
rsh m 0 {200/3}
rb m b {50/3}
.ends tee6db
